magic
tech sky130A
magscale 1 2
timestamp 1797546215
<< checkpaint >>
rect -1369 -1410 1369 1408
<< nwell >>
rect -109 -114 109 148
<< pmos >>
rect -15 -14 15 86
<< pdiff >>
rect -73 74 -15 86
rect -73 -2 -61 74
rect -27 -2 -15 74
rect -73 -14 -15 -2
rect 15 74 73 86
rect 15 -2 27 74
rect 61 -2 73 74
rect 15 -14 73 -2
<< pdiffc >>
rect -61 -2 -27 74
rect 27 -2 61 74
<< poly >>
rect -15 86 15 112
rect -15 -45 15 -14
rect -33 -61 33 -45
rect -33 -95 -17 -61
rect 17 -95 33 -61
rect -33 -111 33 -95
<< polycont >>
rect -17 -95 17 -61
<< locali >>
rect -61 74 -27 90
rect -61 -18 -27 -2
rect 27 74 61 90
rect 27 -18 61 -2
rect -33 -95 -17 -61
rect 17 -95 33 -61
<< viali >>
rect -61 -2 -27 74
rect 27 -2 61 74
<< metal1 >>
rect -67 74 -21 86
rect -67 -2 -61 74
rect -27 -2 -21 74
rect -67 -14 -21 -2
rect 21 74 67 86
rect 21 -2 27 74
rect 61 -2 67 74
rect 21 -14 67 -2
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.5 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

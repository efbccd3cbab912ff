magic
tech sky130A
magscale 1 2
timestamp 1797438267
<< checkpaint >>
rect -1369 -1408 1369 1410
<< nwell >>
rect -109 -148 109 114
<< pmos >>
rect -15 -86 15 14
<< pdiff >>
rect -73 2 -15 14
rect -73 -74 -61 2
rect -27 -74 -15 2
rect -73 -86 -15 -74
rect 15 2 73 14
rect 15 -74 27 2
rect 61 -74 73 2
rect 15 -86 73 -74
<< pdiffc >>
rect -61 -74 -27 2
rect 27 -74 61 2
<< poly >>
rect -33 95 33 111
rect -33 61 -17 95
rect 17 61 33 95
rect -33 45 33 61
rect -15 14 15 45
rect -15 -112 15 -86
<< polycont >>
rect -17 61 17 95
<< locali >>
rect -33 61 -17 95
rect 17 61 33 95
rect -61 2 -27 18
rect -61 -90 -27 -74
rect 27 2 61 18
rect 27 -90 61 -74
<< viali >>
rect -61 -74 -27 2
rect 27 -74 61 2
<< metal1 >>
rect -67 2 -21 14
rect -67 -74 -61 2
rect -27 -74 -21 2
rect -67 -86 -21 -74
rect 21 2 67 14
rect 21 -74 27 2
rect 61 -74 67 2
rect 21 -86 67 -74
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.5 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

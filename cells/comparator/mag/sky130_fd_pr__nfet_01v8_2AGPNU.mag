magic
tech sky130A
magscale 1 2
timestamp 1797546215
<< checkpaint >>
rect -1293 1586 1341 1648
rect -1323 1564 1341 1586
rect -1373 1560 1373 1564
rect -1385 -1560 1385 1560
rect -1373 -1564 1373 -1560
rect -1341 -1586 1323 -1564
rect -1341 -1648 1293 -1586
<< nmos >>
rect -63 -300 -33 300
rect 33 -300 63 300
<< ndiff >>
rect -125 288 -63 300
rect -125 -288 -113 288
rect -79 -288 -63 288
rect -125 -300 -63 -288
rect -33 288 33 300
rect -33 -288 -17 288
rect 17 -288 33 288
rect -33 -300 33 -288
rect 63 288 125 300
rect 63 -288 79 288
rect 113 -288 125 288
rect 63 -300 125 -288
<< ndiffc >>
rect -113 -288 -79 288
rect -17 -288 17 288
rect 79 -288 113 288
<< poly >>
rect 15 372 81 388
rect 15 338 31 372
rect 65 338 81 372
rect -63 300 -33 326
rect 15 322 81 338
rect 33 300 63 322
rect -63 -322 -33 -300
rect -81 -338 -15 -322
rect 33 -326 63 -300
rect -81 -372 -65 -338
rect -31 -372 -15 -338
rect -81 -388 -15 -372
<< polycont >>
rect 31 338 65 372
rect -65 -372 -31 -338
<< locali >>
rect 15 338 31 372
rect 65 338 81 372
rect -113 288 -79 304
rect -113 -304 -79 -288
rect -17 288 17 304
rect -17 -304 17 -288
rect 79 288 113 304
rect 79 -304 113 -288
rect -81 -372 -65 -338
rect -31 -372 -15 -338
<< viali >>
rect -113 -288 -79 288
rect -17 -288 17 288
rect 79 -288 113 288
<< metal1 >>
rect -119 288 -73 300
rect -119 -288 -113 288
rect -79 -288 -73 288
rect -119 -300 -73 -288
rect -23 288 23 300
rect -23 -288 -17 288
rect 17 -288 23 288
rect -23 -300 23 -288
rect 73 288 119 300
rect 73 -288 79 288
rect 113 -288 119 288
rect 73 -300 119 -288
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 3 l 0.15 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

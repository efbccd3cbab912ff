magic
tech sky130A
magscale 1 2
timestamp 1797438267
<< checkpaint >>
rect -1293 1464 1293 1548
rect -1336 1460 1336 1464
rect -1348 -1491 1348 1460
rect -1336 -1495 1336 -1491
rect -1290 -1517 1290 -1495
<< nmos >>
rect -30 -231 30 169
<< ndiff >>
rect -88 157 -30 169
rect -88 -219 -76 157
rect -42 -219 -30 157
rect -88 -231 -30 -219
rect 30 157 88 169
rect 30 -219 42 157
rect 76 -219 88 157
rect 30 -231 88 -219
<< ndiffc >>
rect -76 -219 -42 157
rect 42 -219 76 157
<< poly >>
rect -33 241 33 257
rect -33 207 -17 241
rect 17 207 33 241
rect -33 191 33 207
rect -30 169 30 191
rect -30 -257 30 -231
<< polycont >>
rect -17 207 17 241
<< locali >>
rect -33 207 -17 241
rect 17 207 33 241
rect -76 157 -42 173
rect -76 -235 -42 -219
rect 42 157 76 173
rect 42 -235 76 -219
<< viali >>
rect -76 -219 -42 157
rect 42 -219 76 157
<< metal1 >>
rect -82 157 -36 169
rect -82 -219 -76 157
rect -42 -219 -36 157
rect -82 -231 -36 -219
rect 36 157 82 169
rect 36 -219 42 157
rect 76 -219 82 157
rect 36 -231 82 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2 l 0.3 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

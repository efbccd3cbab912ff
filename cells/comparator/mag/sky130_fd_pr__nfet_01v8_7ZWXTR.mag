magic
tech sky130A
magscale 1 2
timestamp 1797438267
<< checkpaint >>
rect -1293 1517 1293 1548
rect -1470 1433 1470 1517
rect -1513 1429 1513 1433
rect -1525 -1491 1525 1429
rect -1513 -1495 1513 -1491
rect -1467 -1517 1467 -1495
<< nmos >>
rect -207 -231 -147 169
rect -89 -231 -29 169
rect 29 -231 89 169
rect 147 -231 207 169
<< ndiff >>
rect -265 157 -207 169
rect -265 -219 -253 157
rect -219 -219 -207 157
rect -265 -231 -207 -219
rect -147 157 -89 169
rect -147 -219 -135 157
rect -101 -219 -89 157
rect -147 -231 -89 -219
rect -29 157 29 169
rect -29 -219 -17 157
rect 17 -219 29 157
rect -29 -231 29 -219
rect 89 157 147 169
rect 89 -219 101 157
rect 135 -219 147 157
rect 89 -231 147 -219
rect 207 157 265 169
rect 207 -219 219 157
rect 253 -219 265 157
rect 207 -231 265 -219
<< ndiffc >>
rect -253 -219 -219 157
rect -135 -219 -101 157
rect -17 -219 17 157
rect 101 -219 135 157
rect 219 -219 253 157
<< poly >>
rect -210 241 -144 257
rect -210 207 -194 241
rect -160 207 -144 241
rect -210 191 -144 207
rect -92 241 -26 257
rect -92 207 -76 241
rect -42 207 -26 241
rect -92 191 -26 207
rect 26 241 92 257
rect 26 207 42 241
rect 76 207 92 241
rect 26 191 92 207
rect 144 241 210 257
rect 144 207 160 241
rect 194 207 210 241
rect 144 191 210 207
rect -207 169 -147 191
rect -89 169 -29 191
rect 29 169 89 191
rect 147 169 207 191
rect -207 -257 -147 -231
rect -89 -257 -29 -231
rect 29 -257 89 -231
rect 147 -257 207 -231
<< polycont >>
rect -194 207 -160 241
rect -76 207 -42 241
rect 42 207 76 241
rect 160 207 194 241
<< locali >>
rect -210 207 -194 241
rect -160 207 -144 241
rect -92 207 -76 241
rect -42 207 -26 241
rect 26 207 42 241
rect 76 207 92 241
rect 144 207 160 241
rect 194 207 210 241
rect -253 157 -219 173
rect -253 -235 -219 -219
rect -135 157 -101 173
rect -135 -235 -101 -219
rect -17 157 17 173
rect -17 -235 17 -219
rect 101 157 135 173
rect 101 -235 135 -219
rect 219 157 253 173
rect 219 -235 253 -219
<< viali >>
rect -253 -219 -219 157
rect -135 -219 -101 157
rect -17 -219 17 157
rect 101 -219 135 157
rect 219 -219 253 157
<< metal1 >>
rect -259 157 -213 169
rect -259 -219 -253 157
rect -219 -219 -213 157
rect -259 -231 -213 -219
rect -141 157 -95 169
rect -141 -219 -135 157
rect -101 -219 -95 157
rect -141 -231 -95 -219
rect -23 157 23 169
rect -23 -219 -17 157
rect 17 -219 23 157
rect -23 -231 23 -219
rect 95 157 141 169
rect 95 -219 101 157
rect 135 -219 141 157
rect 95 -231 141 -219
rect 213 157 259 169
rect 213 -219 219 157
rect 253 -219 259 157
rect 213 -231 259 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2 l 0.3 m 1 nf 4 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>

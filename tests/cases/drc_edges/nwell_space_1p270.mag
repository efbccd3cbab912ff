magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 0 200 400
rect 454 0 654 400
<< locali >>
rect 83 159 117 241
rect 537 159 571 241
<< nsubdiff >>
rect 59 159 141 241
rect 513 159 595 241
<< nsubdiffcont >>
rect 83 183 117 217
rect 537 183 571 217
<< end >>

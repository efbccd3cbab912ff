magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 0 200 400
rect 453 0 653 400
<< locali >>
rect 83 159 117 241
rect 536 159 570 241
<< nsubdiff >>
rect 59 159 141 241
rect 512 159 594 241
<< nsubdiffcont >>
rect 83 183 117 217
rect 536 183 570 217
<< end >>

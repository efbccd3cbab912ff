magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 0 167 400
<< locali >>
rect 67 159 101 241
<< nsubdiff >>
rect 43 159 125 241
<< nsubdiffcont >>
rect 67 183 101 217
<< end >>

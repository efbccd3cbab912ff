magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1660 11250 4362
rect -1860 -1260 11250 1660
<< metal1 >>
rect -600 0 -400 400
rect -373 0 -173 400
use comparator  comparator_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 9990 3102
<< end >>

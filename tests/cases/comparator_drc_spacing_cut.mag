magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -630 830 5625 2181
rect -930 -630 5625 830
<< metal1 >>
rect -300 0 -200 200
rect -190 0 -90 200
use comparator  comparator_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 4995 1551
<< end >>

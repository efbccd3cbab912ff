magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 28 200
<< end >>

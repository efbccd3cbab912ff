magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 200
rect 127 0 227 200
<< end >>

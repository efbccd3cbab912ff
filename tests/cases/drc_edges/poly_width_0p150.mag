magic
tech sky130A
magscale 1 2
timestamp 1
<< poly >>
rect 0 0 30 200
<< end >>

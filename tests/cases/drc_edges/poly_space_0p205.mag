magic
tech sky130A
magscale 1 2
timestamp 1
<< poly >>
rect 0 0 100 200
rect 141 0 241 200
<< end >>

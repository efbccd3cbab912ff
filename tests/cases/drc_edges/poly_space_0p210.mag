magic
tech sky130A
magscale 1 2
timestamp 1
<< poly >>
rect 0 0 100 200
rect 142 0 242 200
<< end >>

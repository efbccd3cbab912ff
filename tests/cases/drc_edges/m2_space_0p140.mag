magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 200
rect 128 0 228 200
<< metal2 >>
rect 0 400 100 600
rect 128 400 228 600
<< end >>

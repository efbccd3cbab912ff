magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 400 100 600
rect 133 400 233 600
<< metal1 >>
rect 0 0 100 200
rect 128 0 228 200
<< end >>

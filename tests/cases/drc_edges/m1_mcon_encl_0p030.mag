magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 0 -30 34 64
<< metal1 >>
rect -6 -12 40 88
<< viali >>
rect 0 0 34 34
<< end >>

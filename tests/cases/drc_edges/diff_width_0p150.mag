magic
tech sky130A
magscale 1 2
timestamp 1
<< locali >>
rect 24 -300 58 -218
<< ndiff >>
rect 0 0 30 200
<< psubdiff >>
rect 0 -300 82 -218
<< psubdiffcont >>
rect 24 -276 58 -242
<< end >>

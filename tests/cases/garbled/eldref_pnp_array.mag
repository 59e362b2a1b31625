magic
tech sky130A
timestamp 0
<< psubdiff >>
rect -400 -400 3480 -200
rect -400 -400 -200
psubdiff everywhere
<< end >>

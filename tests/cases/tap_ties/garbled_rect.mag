magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< nsubdiffcont >>
rect 29 341 63 375
rect 29 409 63
<< psubdiffcont >>
rect 29 99 63 133
<< end >>

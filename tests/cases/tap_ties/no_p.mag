magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< nsubdiff >>
rect 27 304 65 481
<< nsubdiffcont >>
rect 29 341 63 375
rect 29 409 63 443
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< nsubdiff >>
rect 27 304 65 481
<< psubdiff >>
rect 27 63 65 170
<< nsubdiffcont >>
rect 29 341 63 375
rect 29 409 63 443
<< psubdiffcont >>
rect 29 99 63 133
<< locali >>
rect 29 17 63 149
rect 29 325 63 527
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>

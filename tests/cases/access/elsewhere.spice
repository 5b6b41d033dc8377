* a cell that no LEF read defines
.subckt access_elsewhere A VGND VPWR
.ends

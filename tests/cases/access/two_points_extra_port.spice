* access_two_points with a port that its LEF lacks
.subckt access_two_points A B VGND VPWR
.ends

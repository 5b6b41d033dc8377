* access_two_points, as sign-off hands it to the bench
.subckt access_two_points A VGND VPWR
.ends

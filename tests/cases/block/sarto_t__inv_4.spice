* sarto_t__inv_4, shortened to its ports
.subckt sarto_t__inv_4 A VGND VNB VPB VPWR Y
.ends

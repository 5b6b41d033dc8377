* sarto_t__xor2_4, shortened to its ports
.subckt sarto_t__xor2_4 A B VGND VNB VPB VPWR X
.ends

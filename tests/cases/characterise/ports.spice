* port order of extracted subcircuits
.subckt sarto_case__xor2_4b A B VGND VNB VPB VPWR X
.ends
.subckt sarto_case__xor2_4 A B VGND VNB
+ VPB VPWR X
X0 VGND A a_1# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

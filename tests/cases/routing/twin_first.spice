* twin: written for the routing study's tests, a two-input NOR under the subckt name of twin_second.spice
.subckt twin A B Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

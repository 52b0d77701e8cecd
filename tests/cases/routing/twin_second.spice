* twin: written for the routing study's tests, a two-input NAND under the subckt name of twin_first.spice
* N series of 2 devices, P parallel of 2 devices
.subckt twin A B Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

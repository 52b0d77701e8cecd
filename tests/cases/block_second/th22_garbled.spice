* a device line short of its body terminal
.subckt ncl_th22_1 A B Q VGND VNB VPB VPWR
XNA1 qb A nset VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset B VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

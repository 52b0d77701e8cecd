* test_th22: a device line with too few nodes
.subckt test_th22 A B Q VGND VNB VPB VPWR
XNA qb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB qb B VGND
.ends

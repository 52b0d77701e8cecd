* at_bound: eight N devices in series, each one finger, so the N row is just at the exhaustive bound
.subckt at_bound A B C D Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n3 D n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n4 A n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 n5 B n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 n6 C n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 n7 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

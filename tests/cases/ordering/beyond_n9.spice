* beyond_n9: nine N devices in series against two P devices, one N device past the exhaustive bound
.subckt beyond_n9 A B C D E Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n3 D n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n4 E n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 n5 A n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 n6 B n7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 n7 C n8 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 n8 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

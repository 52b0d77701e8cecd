* reach_13: net_111 of scripts/gen_networks.py with seed 4231, renamed
* N bridge of 5 devices, P series-parallel of 2 devices
.subckt reach_13 A B C D E Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y D n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 E n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

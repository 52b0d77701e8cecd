* reach_10: net_066 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 4 devices, P series-parallel of 4 devices
.subckt reach_10 A B C D E Y VGND VNB VPB VPWR
XN1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n1 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y D p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 B p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

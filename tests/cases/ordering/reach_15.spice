* reach_15: net_140 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 5 devices, P series-parallel of 4 devices
.subckt reach_15 A B C D E Y VGND VNB VPB VPWR
XN1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

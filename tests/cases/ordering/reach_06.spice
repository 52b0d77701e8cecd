* reach_06: net_034 of scripts/gen_networks.py with seed 4231, renamed
* N bridge of 5 devices, P series-parallel of 4 devices
.subckt reach_06 A B C Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* reach_09: net_060 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 4 devices, P dual of N of 4 devices
.subckt reach_09 A B C Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p1 A p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

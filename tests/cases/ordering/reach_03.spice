* reach_03: net_010 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 3 devices, P series-parallel of 5 devices
.subckt reach_03 A B E Y VGND VNB VPB VPWR
XN1 Y E n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* reach_18: net_171 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 3 devices, P series-parallel of 5 devices
.subckt reach_18 A B C Y VGND VNB VPB VPWR
XN1 Y C n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p1 A p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

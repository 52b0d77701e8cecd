* reach_08: net_058 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 2 devices, P bridge of 5 devices
.subckt reach_08 A B D E Y VGND VNB VPB VPWR
XN1 Y E n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y B p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 A p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

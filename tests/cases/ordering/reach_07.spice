* reach_07: net_049 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 3 devices, P bridge of 5 devices
.subckt reach_07 A B C D E Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 E p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* reach_11: net_072 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 2 devices, P bridge of 5 devices
.subckt reach_11 A B C D E Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y E p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 D p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

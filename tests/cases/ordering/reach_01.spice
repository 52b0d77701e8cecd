* reach_01: net_005 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 5 devices, P dual of N of 5 devices
.subckt reach_01 B C D Y VGND VNB VPB VPWR
XN1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* reach_16: net_156 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 5 devices, P series-parallel of 5 devices
.subckt reach_16 A B C D Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

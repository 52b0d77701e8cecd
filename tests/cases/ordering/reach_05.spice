* reach_05: net_031 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 5 devices, P series-parallel of 4 devices
.subckt reach_05 A B C Y VGND VNB VPB VPWR
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

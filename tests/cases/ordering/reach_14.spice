* reach_14: net_123 of scripts/gen_networks.py with seed 4231, renamed
* N bridge of 5 devices, P dual of N of 5 devices
.subckt reach_14 A B C D E Y VGND VNB VPB VPWR
XN1 Y D n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y D p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y E p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p1 A p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* miss_width: net_084 of scripts/gen_networks.py with seed 4231, renamed
* N series-parallel of 6 devices, P dual of N of 6 devices
.subckt miss_width A B D E Y VGND VNB VPB VPWR
XN1 Y E n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y B n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y E p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p1 A p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p1 E p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 p2 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

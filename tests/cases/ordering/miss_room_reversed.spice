* miss_room_reversed: written for the ordering study's test; miss_room with its device lines in reverse order
.subckt miss_room_reversed A B C D Y VGND VNB VPB VPWR
XP4 Y B p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p3 D p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p2 C p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

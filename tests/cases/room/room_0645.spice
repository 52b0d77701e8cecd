* room_0645: two nfets of 0.645 um share the Y contact, written for the room tests
.subckt room_0645 A B Y VGND VNB VPB VPWR
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XPA mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B mid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

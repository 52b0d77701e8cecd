* inner_pair: a buffer whose inner net is routed on met1, written for the room tests
.subckt inner_pair A X VGND VNB VPB VPWR
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

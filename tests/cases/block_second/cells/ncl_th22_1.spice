* ncl_th22_1 as the library draws it, with the output pfet given as m=2 of 0.65
.subckt ncl_th22_1 A B Q VGND VNB VPB VPWR
XNA1 qb A nset VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nhold B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 qb A pset VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 pset B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQ qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 phold A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 phold B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.65 l=0.15 m=2
.ends

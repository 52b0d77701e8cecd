* ncl_th22_2: Q = AB + Q(A + B); P set network at 0.65 and the other networks at 0.42, with an output inverter of nfet 1.3 in two fingers and pfet 2.6 in four (P/N 2)
.subckt ncl_th22_2 A B Q VGND VNB VPB VPWR
XNA1 qb A nset VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nhold B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 qb A pset VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPB1 pset B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPQ qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 phold A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 phold B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends

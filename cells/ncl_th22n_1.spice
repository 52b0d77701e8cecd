* ncl_th22n_1: Q = AB + Q(A + B), and RST high forces Q to 0 (NULL) through a NOR output stage; every output device 0.65 in one finger, so the series pull-up is half as strong as the pull-down
.subckt ncl_th22n_1 A B RST Q VGND VNB VPB VPWR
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
XNR Q RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR nor RST VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XPO Q qb nor VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends

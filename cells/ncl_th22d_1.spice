* ncl_th22d_1: Q = AB + Q(A + B), and RST high forces Q to 1 (DATA) by pulling qb low and cutting its pull-up; set and hold networks at 0.42 with an output inverter of nfet 0.65 and pfet 1.3 in two fingers (P/N 2)
.subckt ncl_th22d_1 A B RST Q VGND VNB VPB VPWR
XNA1 qb A nset VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nhold B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNR qb RST VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPR pup RST VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA1 qb A pset VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 pset B pup VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQ qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 phold A pup VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 phold B pup VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

* ncl_th23_1: Q = AB + AC + BC + Q(A + B + C); set and hold networks at 0.42 with an output inverter of nfet 0.65 and pfet 1.3 in two fingers (P/N 2); the P hold network conducts on a majority of the inverted inputs, the complement of the N set network
.subckt ncl_th23_1 A B C Q VGND VNB VPB VPWR
XNA1 qb A nset1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC1 nset1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB3 qb B nset2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC3 nset2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nhold B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC2 nhold C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 qb A pset1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 pset1 B pset2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC1 pset2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQ qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 phold A phold1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 phold1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC2 phold1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB4 phold B phold2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC4 phold2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

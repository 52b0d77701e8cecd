* ncl_th44_1: Q = ABCD + Q(A + B + C + D); set and hold networks at 0.42 with an output inverter of nfet 0.65 and pfet 1.3 in two fingers (P/N 2)
.subckt ncl_th44_1 A B C D Q VGND VNB VPB VPWR
XNA1 qb A nset1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nset1 B nset2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC1 nset2 C nset3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND1 nset3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nhold B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC2 nhold C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 nhold D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 qb A pset1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 pset1 B pset2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC1 pset2 C pset3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 pset3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQ qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 phold A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 phold B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC2 phold C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD2 phold D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

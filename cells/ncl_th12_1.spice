* ncl_th12_1: Q = A + B, a NOR stage and an output inverter of nfet 0.65 and pfet 1.3 in two fingers (P/N 2)
.subckt ncl_th12_1 A B Q VGND VNB VPB VPWR
XNA nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB nor B mid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQ Q nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q nor VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

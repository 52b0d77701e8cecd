* ncl_buf_2: X = A; an input inverter of nfet 0.65 and pfet 1.3 in two fingers into an output inverter of nfet 1.3 in two fingers and pfet 2.6 in four (P/N 2)
.subckt ncl_buf_2 A VGND VNB VPB VPWR X
XNI xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XNO X xb VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPO X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends

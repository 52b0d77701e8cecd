* test_th22: written by hand for tests/test_datasheet.py, two fets of the set network, a hold pair and the output inverter
.subckt test_th22 A B Q VGND VNB VPB VPWR
XNA qb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB qb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA qb A VPWR VPB
+ sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

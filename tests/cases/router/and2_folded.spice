* and2_folded: X = AB, a NAND2 into an inverter whose 1.0 um output pfet folds into two fingers
.subckt and2_folded A B X VGND VNB VPB VPWR
XNA nand A nmid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB nmid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB nand B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X nand VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

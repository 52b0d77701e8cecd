* ncl_th22_1, extracted by Magic
.subckt ncl_th22_1 A B Q VGND VNB VPB VPWR
X0 Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
X1 VGND B nset VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 nset A qb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 qb Q nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VGND B nhold VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 nhold A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 qb Q phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 pset A qb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 VPWR B pset VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 phold A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 VPWR B phold VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A qb 1e-16
Cw1 Q qb 5e-16
Cw2 nhold qb 3e-16
Cw3 VGND qb 1.5e-16
Cw4 phold VPWR 3e-16
Cw5 A B 4e-16
.ends ncl_th22_1

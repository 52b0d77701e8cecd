* ncl_tie_1, extracted by Magic
.subckt ncl_tie_1 HI LO VGND VNB VPB VPWR
X0 VPWR LO HI VPB sky130_fd_pr__pfet_01v8 ad=0.2145 pd=1.96 as=0.2145 ps=1.96 w=0.65 l=0.15
X1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2145 pd=1.96 as=0.2145 ps=1.96 w=0.65 l=0.15
Cw0 HI LO 9.276e-17
Cw1 HI VGND 3.706e-17
Cw2 HI VNB 1.7521e-16
Cw3 HI VPB 9.903e-17
Cw4 HI VPWR 1.2895e-16
Cw5 LO VGND 1.2891e-16
Cw6 LO VNB 1.9809e-16
Cw7 LO VPB 8.236e-17
Cw8 LO VPWR 3.68e-17
Cw9 VGND VNB 3.3629e-16
Cw10 VGND VPB 1.141e-17
Cw11 VGND VPWR 3.175e-17
Cw12 VNB VPB 5.037e-16
Cw13 VNB VPWR 2.6285e-16
Cw14 VPB VPWR 8.745e-17
.ends ncl_tie_1

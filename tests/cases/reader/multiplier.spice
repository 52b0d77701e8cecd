* ncl_mult2_1: ncl_inv_1 with the pfet given as m=2 of 0.65
.subckt ncl_mult2_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 m=2
.ends

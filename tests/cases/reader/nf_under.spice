* ncl_nfunder_1: an nfet of 0.65 in two fingers, each under the least width
.subckt ncl_nfunder_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

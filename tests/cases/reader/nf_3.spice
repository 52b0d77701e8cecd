* ncl_nf3_1: a pfet of 1.26 in three fingers of 0.42, where folding alone would give two of 0.63
.subckt ncl_nf3_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=3
.ends

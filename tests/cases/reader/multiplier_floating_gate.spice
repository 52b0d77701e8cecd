* ncl_mfloat_1: the nfet has m=2 and its gate net An is neither a port nor driven
.subckt ncl_mfloat_1 A VGND VNB VPB VPWR Y
XMN Y An VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

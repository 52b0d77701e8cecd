* ncl_mopen_1: the nfet has m=2 and its drain net Yn reaches nothing else
.subckt ncl_mopen_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMN Yn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
.ends

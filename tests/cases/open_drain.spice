* ncl_open_1: the nfet drain net Yn reaches nothing else
.subckt ncl_open_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN Yn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ends

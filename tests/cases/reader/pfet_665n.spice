* ncl_p665_1: pfet one grid step over the widest finger, in a suffix
.subckt ncl_p665_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=665n l=150n
.ends

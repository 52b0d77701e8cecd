* ncl_n655_1: nfet one grid step over the widest finger, in a suffix
.subckt ncl_n655_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=655n l=150n
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

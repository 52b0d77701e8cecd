* ncl_limits_1: the least nfet and the widest pfet finger, in suffixes
.subckt ncl_limits_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420n l=150n
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=660n l=150n
.ends

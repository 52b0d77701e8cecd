* ncl_msource_1: the pfet has mult=2 and its source net Sp reaches nothing else
.subckt ncl_msource_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A Sp VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 mult=2
.ends

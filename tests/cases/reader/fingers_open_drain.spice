* ncl_fopen_1: the pfet has nf=2 and its drain net Yp reaches nothing else
.subckt ncl_fopen_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Yp A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=2
.ends

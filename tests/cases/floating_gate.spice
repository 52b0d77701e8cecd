* ncl_float_1: the nfet gate net An is neither a port nor driven
.subckt ncl_float_1 A VGND VNB VPB VPWR Y
XMN Y An VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

* ncl_l151_1: gate length one nm over the template's
.subckt ncl_l151_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650n l=151n
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

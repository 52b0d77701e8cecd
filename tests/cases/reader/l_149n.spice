* ncl_l149_1: gate length one nm under the template's
.subckt ncl_l149_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650n l=149n
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

* ncl_unit_1: ncl_inv_1 with a unit letter after each suffix, in either case
.subckt ncl_unit_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650nm l=150NM
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.3UM L=0.15um
.ends

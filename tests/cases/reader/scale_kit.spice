* ncl_kit_1: ncl_inv_1 written as the kit writes its cells, under .option scale
.option scale=1e-6
.subckt ncl_kit_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3e+06u l=150000u
.ends

* ncl_nokit_1: the kit's form of widths without .option scale, so the gate is 0.15 m long
.subckt ncl_nokit_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3e+06u l=150000u
.ends

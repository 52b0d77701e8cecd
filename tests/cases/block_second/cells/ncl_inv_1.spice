* ncl_inv_1 with its pfet as two devices in parallel, one with drain and source exchanged
.subckt ncl_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends

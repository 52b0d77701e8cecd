* ncl_expression_1: a width given as an expression
.subckt ncl_expression_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w='0.65*2' l=0.15
.ends

* ncl_inline_1: ncl_inv_1 with inline comments that hold e acute in Latin-1
.subckt ncl_inline_1 A VGND VNB VPB VPWR Y $ é
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15;é
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=1.3 $ é after a blank
+ ; é on a continuation line
+ l=0.15
.ends

* ncl_latin_1: ncl_inv_1 with a comment line that holds e acute in Latin-1, which is not UTF-8
* e acute: é
.subckt ncl_latin_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

* ncl_inv_1: Y = !A; nfet 0.65 in one finger, pfet 1.3 in two fingers of 0.65, so both contacts of each have room
.subckt ncl_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

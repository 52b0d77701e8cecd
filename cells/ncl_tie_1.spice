* ncl_tie_1: HI = 1, LO = 0; each output drives the other's gate, so no gate sits on a supply
.subckt ncl_tie_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends

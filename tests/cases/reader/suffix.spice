* ncl_suffix_1: ncl_inv_1 with widths and lengths in SPICE scale suffixes
.subckt ncl_suffix_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650n l=150n
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3u l=0.15u
.ends

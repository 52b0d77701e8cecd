* ncl_comment_1: ncl_inv_1 with comment lines and inline comments
*
.subckt ncl_comment_1 A VGND VNB VPB VPWR Y $ ports in the order of ncl_inv_1
* pull-down
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; one finger
   * pull-up
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 $ two fingers
.ends

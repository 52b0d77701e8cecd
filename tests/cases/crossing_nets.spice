* ncl_cross_1: the P chain runs in reverse, so Q joins the rows at opposite ends
* and must cross the inner nets x1 and x2, which join the rows column by column; it routes only with one empty
* gate column added, one site wider than the narrowest
.subckt ncl_cross_1 A B C Q VGND VNB VPB VPWR
XN1 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 x2 B x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Q C x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 x2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 x1 B x2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Q A x1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* nor4_folded: Y = !(A + B + C + D), four 1.0 um pfets in series, each folded into two fingers
.subckt nor4_folded A B C D Y VGND VNB VPB VPWR
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC p3 C p2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPD Y D p3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

* keep_room_reversed: written for the ordering study's test; keep_room with its device lines in reverse order
.subckt keep_room_reversed A B C D Y1 Y2 Y3 Y4 VGND VNB VPB VPWR
XPD Y4 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC Y3 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA Y1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD Y4 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC Y3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB Y2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

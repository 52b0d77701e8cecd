* miss_breaks_reversed: miss_breaks with its device lines in reverse order
.subckt miss_breaks_reversed A B C D E Y VGND VNB VPB VPWR
XP6 p5 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 p4 A p5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 p3 E p4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 p2 D p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 p1 C p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* crowded_pins: four devices whose twelve terminals are all signal ports, more pins than the placements within
* the widening bound give room for
.subckt crowded_pins A B C D E F G H J K L M VGND VNB VPB VPWR
XN1 A B C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 D E F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 G H J VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 K L M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

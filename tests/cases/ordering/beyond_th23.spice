* beyond_th23: set and hold networks of a TH23 gate, ten devices a row
.subckt beyond_th23 A B C Q qb VGND VNB VPB VPWR
XNA1 qb A na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 na B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 qb A nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC1 nb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 qb B nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC2 nc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ qb Q nh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA3 nh A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB3 nh B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC3 nh C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 qb A pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 pa B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 qb A pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC1 pb C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 qb B pc VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC2 pc C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPQ qb Q ph VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA3 ph A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB3 ph B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC3 ph C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

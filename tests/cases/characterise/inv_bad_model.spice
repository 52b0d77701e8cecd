* test_inv with a device model that the kit does not have
.subckt test_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_nokit w=1 l=0.15
.ends

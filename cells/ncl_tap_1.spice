* ncl_tap_1: ties the nwell to VPWR and the substrate to VGND
.subckt ncl_tap_1 VGND VNB VPB VPWR
.ends

* ncl_tap_1: no device
.subckt ncl_tap_1 VGND VNB VPB VPWR
.ends

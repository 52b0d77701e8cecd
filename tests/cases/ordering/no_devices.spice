* no_devices: supplies only, nothing to order
.subckt no_devices VGND VNB VPB VPWR
.ends

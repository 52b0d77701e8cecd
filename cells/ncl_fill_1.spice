* ncl_fill_1: rails, wells and implants of one site
.subckt ncl_fill_1 VGND VNB VPB VPWR
.ends

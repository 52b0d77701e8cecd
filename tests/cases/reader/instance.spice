* ncl_buf_1: a buffer written as two instances of ncl_inv_1
.subckt ncl_buf_1 A VGND VNB VPB VPWR Y
X1 A mid VGND VNB VPB VPWR ncl_inv_1
X2 mid Y VGND VNB VPB VPWR ncl_inv_1
.ends

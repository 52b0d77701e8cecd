* ncl_plus_1: a continuation line with nothing to continue
+ .subckt ncl_plus_1 A VGND VNB VPB VPWR Y

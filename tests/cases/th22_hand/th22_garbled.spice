* ncl_th22_1 wiring, written for the test of scripts/th22_hand.py
.subckt ncl_th22_1 A B Q VGND VNB VPB VPWR
Cw0 qb VGND 1e-15
Cw1 Q qb 5e-16
Cw2 Q 1e-15
.ends

* ncl_th12_1 against sky130_fd_sc_hd__or2_1
.subckt library a b q vpwr vgnd
xcell a b q vgnd vgnd vpwr vpwr ncl_th12_1
.ends

.subckt kit a b q vpwr vgnd
xcell a b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__or2_1
.ends

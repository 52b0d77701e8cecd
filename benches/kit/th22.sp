* ncl_th22_1 against sky130_fd_sc_hd__maj3_1 with X fed back to C
.subckt library a b q vpwr vgnd
xcell a b q vgnd vgnd vpwr vpwr ncl_th22_1
.ends

.subckt kit a b q vpwr vgnd
xcell a b q vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__maj3_1
.ends

* ncl_th22_2 against sky130_fd_sc_hd__maj3_2 with X fed back to C
.subckt library a b q vpwr vgnd
xcell a b q vgnd vgnd vpwr vpwr ncl_th22_2
.ends

.subckt kit a b q vpwr vgnd
xcell a b q vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__maj3_2
.ends

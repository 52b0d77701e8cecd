* ncl_buf_2 against sky130_fd_sc_hd__buf_2, with b joined to neither cell
.subckt library a b q vpwr vgnd
xcell a vgnd vgnd vpwr vpwr q ncl_buf_2
.ends

.subckt kit a b q vpwr vgnd
xcell a vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__buf_2
.ends

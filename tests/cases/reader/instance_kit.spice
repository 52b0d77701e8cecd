* ncl_kitbuf_1: an instance of a cell of the kit's hd library, with a parameter
.subckt ncl_kitbuf_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__buf_1 m=1
.ends

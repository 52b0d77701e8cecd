* ncl_table_1: an inverter with lower-case ports and upper-case parameters
.SUBCKT ncl_table_1 a y vgnd vnb vpb vpwr
XMN y a vgnd vnb sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP y a vpwr vpb sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
.ENDS

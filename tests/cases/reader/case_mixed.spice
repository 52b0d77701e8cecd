* NCL_TWIN_1: TH12 in mixed case, the twin of case_upper.spice; the cell and its signal ports are named as there
.subckt NCL_TWIN_1 A B Q vgnd Vnb vpB VPWR
xna nor a Vgnd vnb sky130_fd_pr__nfet_01v8 w=420n l=150n
Xnb Nor b VGND VNB Sky130_Fd_Pr__Nfet_01v8 W=420n L=150N
xPa mid A vpwr vpb sky130_fd_pr__pfet_01v8 w=420N L=150n
XpB NOR B Mid Vpb SKY130_FD_PR__PFET_01V8 W=420n l=150n
xnq q nOr vgnd vnb sky130_fd_pr__nfet_01v8 w=650n l=150n
XPq Q noR VPWR vPB sky130_fd_pr__pfet_01v8 w=1.3u L=150N
.Ends

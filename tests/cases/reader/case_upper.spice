* NCL_TWIN_1: TH12 in upper case, the twin of case_mixed.spice
.SUBCKT NCL_TWIN_1 A B Q VGND VNB VPB VPWR
XNA NOR A VGND VNB SKY130_FD_PR__NFET_01V8 W=420N L=150N
XNB NOR B VGND VNB SKY130_FD_PR__NFET_01V8 W=420N L=150N
XPA MID A VPWR VPB SKY130_FD_PR__PFET_01V8 W=420N L=150N
XPB NOR B MID VPB SKY130_FD_PR__PFET_01V8 W=420N L=150N
XNQ Q NOR VGND VNB SKY130_FD_PR__NFET_01V8 W=650N L=150N
XPQ Q NOR VPWR VPB SKY130_FD_PR__PFET_01V8 W=1.3U L=150N
.ENDS

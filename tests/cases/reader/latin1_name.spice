* ncl_latin_name_1: ncl_th12_1 with its inner net spelled with e acute in Latin-1 (byte 0xE9), which is not UTF-8
.subckt ncl_latin_name_1 A B Q VGND VNB VPB VPWR
XNA nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA méd A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB nor B méd VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNQ Q nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q nor VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends

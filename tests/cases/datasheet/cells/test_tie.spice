* test_tie: written by hand for tests/test_datasheet.py
.subckt test_tie HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends

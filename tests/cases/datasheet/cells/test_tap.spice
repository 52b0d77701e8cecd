* test_tap: written by hand for tests/test_datasheet.py
.subckt test_tap VGND VNB VPB VPWR
.ends

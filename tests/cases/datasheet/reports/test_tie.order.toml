# written by hand for tests/test_datasheet.py
cell = "test_tie"
sites = 4
widened = 0
n_lost_room = 0
p_lost_room = 0
n_row = "VGND [XMN] LO"
p_row = "VPWR [XMP] HI"

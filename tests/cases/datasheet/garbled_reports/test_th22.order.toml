# written by hand for tests/test_datasheet.py
cell = "test_th22"
sites = 3
widened = 1
n_lost_room = 0
p_lost_room = 0
n_row = "qb [XNA] VGND [XNB] qb | Q [XNO] VGND"
p_row = "qb [XPA] VPWR [XPO.1] Q [XPO.2] VPWR"

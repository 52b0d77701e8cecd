# written by hand for tests/test_datasheet.py
cell = "test_tie"
room = 2
doubled = 2
share = 1.000

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.240
y = 0.950
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VPWR"
x = 0.240
y = 2.380
room = true
cuts = 2

# written for the contact study tests: no connection with room
cell = "ncl_zero_b"
room = 0
doubled = 0

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.480
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

# written for the contact study tests: no connection with room
cell = "ncl_zero_a"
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

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.960
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

[[connection]]
kind = "inner"
layer = "mcon"
rule = "ct.2"
net = "n0"
x = 0.960
y = 2.405
room = false
cuts = 2

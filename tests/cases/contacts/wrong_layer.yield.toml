# written for the contact study tests: a diffusion connection on mcon
cell = "ncl_wrong_layer"
room = 1
doubled = 1
share = 1.000

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 0.480
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "mcon"
rule = "ct.2"
net = "VGND"
x = 0.960
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

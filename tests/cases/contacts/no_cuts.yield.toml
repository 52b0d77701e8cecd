# written for the contact study tests: a connection with no cut
cell = "ncl_no_cuts"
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
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.960
y = 0.555
room = false
cuts = 0
reason = "the template's N row holds one licon"

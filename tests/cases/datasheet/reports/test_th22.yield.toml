# written by hand for tests/test_datasheet.py
cell = "test_th22"
room = 3
doubled = 2
share = 0.667

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.240
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "nhold"
x = 0.720
y = 0.555
room = false
cuts = 1
reason = "a nfet of 0.420 um meets this contact, under the two-licon width of 0.650 um"

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 0.480
y = 1.375
room = false
cuts = 1
reason = "neighbouring gate columns take the other contact row"

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 1.200
y = 2.775
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "A"
x = 0.960
y = 1.665
room = true
cuts = 1

[[connection]]
kind = "inner"
layer = "mcon"
rule = "ct.2"
net = "qb"
x = 0.960
y = 2.035
room = false
cuts = 2

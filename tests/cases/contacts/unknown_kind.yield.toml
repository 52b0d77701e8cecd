# written for the contact study tests: a kind the study does not know
cell = "ncl_unknown_kind"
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
kind = "gate"
layer = "licon"
rule = "licon.2"
net = "Q"
x = 0.960
y = 1.000
room = false
cuts = 1

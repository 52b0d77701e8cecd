# written for the contact study tests: a string left open
cell = "ncl_garbled"
room = 4
doubled = 3
share = 0.750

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
kind = "pin"
layer = "mcon"
rule = "ct.2
net = "Q"
x = 0.960
y = 1.665
room = true
cuts = 1
reason = "track 3 is held by A"

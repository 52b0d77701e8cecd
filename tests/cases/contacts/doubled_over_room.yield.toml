# written for the contact study tests: more doubled than room
cell = "ncl_over"
room = 3
doubled = 4
share = 1.333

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
rule = "ct.2"
net = "Q"
x = 0.960
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 1.440
y = 1.665
room = true
cuts = 2

# written for the contact study tests: no doubled
cell = "ncl_missing_field"
room = 4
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

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 1.920
y = 1.665
room = true
cuts = 1
reason = "track 3 is held by A"

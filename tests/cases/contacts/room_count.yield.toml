# written for the contact study tests: the totals give three with room, the connections four
cell = "ncl_room_count"
room = 3
doubled = 3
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

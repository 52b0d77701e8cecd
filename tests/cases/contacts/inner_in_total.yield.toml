# written for the contact study tests: the totals count a routed inner-net mcon pair
cell = "ncl_inner_in_total"
room = 2
doubled = 2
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
kind = "inner"
layer = "mcon"
rule = "ct.2"
net = "n0"
x = 0.960
y = 2.405
room = false
cuts = 2

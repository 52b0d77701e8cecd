cell = "ncl_wrong_share"
room = 4
doubled = 3
share = 0.500

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n0"
x = 0.480
y = 0.925
reason = "track 3 is held by A"

cell = "ncl_fail_a"
room = 60
doubled = 55
share = 0.917

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n0"
x = 0.480
y = 0.925
reason = "track 3 is held by A"

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n1"
x = 0.960
y = 1.295
reason = "track 4 is held by A"

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n2"
x = 1.440
y = 1.665
reason = "track 5 is held by A"

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n3"
x = 1.920
y = 2.035
reason = "track 6 is held by A"

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n4"
x = 2.400
y = 2.405
reason = "track 5 is held by A"

[[single]]
layer = "licon"
net = "VGND"
x = 0.480
y = 0.555
reason = "the template's N row holds one licon"

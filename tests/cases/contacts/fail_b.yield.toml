cell = "ncl_fail_b"
room = 49
doubled = 43
share = 0.878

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

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n5"
x = 2.880
y = 0.925
reason = "track 3 is held by A"

[[relaxed]]
layer = "diff"
rule = "poly.7"
x = 1.440
y = 0.715
reason = "diffusion ends 0.250 um past its gate (kit poly.7) to keep poly.4 to the narrower gate"

[[relaxed]]
layer = "diff"
rule = "poly.7"
x = 1.920
y = 0.715
reason = "diffusion ends 0.250 um past its gate (kit poly.7) to keep poly.4 to the narrower gate"

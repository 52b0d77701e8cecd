# written for the contact study tests: 17 of 20 with room doubled
cell = "ncl_pass_b"
room = 20
doubled = 17
share = 0.850

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.480
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 0.960
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 1.440
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 1.920
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 2.400
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 2.880
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 3.360
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 3.840
y = 0.555
room = true
cuts = 1
reason = "track 5 is held by A, track 3 is held by Q"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 4.320
y = 0.555
room = true
cuts = 1
reason = "track 5 is held by A, track 3 is held by Q"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 4.800
y = 0.555
room = true
cuts = 1
reason = "track 5 is held by A, track 3 is held by Q"

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 5.280
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 5.760
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 6.240
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 6.720
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 7.200
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 7.680
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 8.160
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 8.640
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 9.120
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 9.600
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "inner"
layer = "mcon"
rule = "ct.2"
net = "nor"
x = 10.080
y = 2.405
room = false
cuts = 1
reason = "on an inner net"

[[connection]]
kind = "inner"
layer = "mcon"
rule = "ct.2"
net = "nor"
x = 10.560
y = 2.405
room = false
cuts = 1
reason = "on an inner net"

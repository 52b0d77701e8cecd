# written for the contact study tests: 28 of 30 with room doubled; a poly miss that would fail the pair if poly entered the bound
cell = "ncl_pass_a"
room = 30
doubled = 28
share = 0.933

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
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 4.320
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 4.800
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 5.280
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 5.760
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 6.240
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 6.720
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 7.200
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 7.680
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 8.160
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 8.640
y = 0.555
room = true
cuts = 2

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 9.120
y = 0.555
room = true
cuts = 1
reason = "track 5 is held by A, track 3 is held by Q"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 9.600
y = 0.555
room = true
cuts = 1
reason = "track 5 is held by A, track 3 is held by Q"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 10.080
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 10.560
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 11.040
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

[[connection]]
kind = "diffusion"
layer = "licon"
rule = "licon.2"
net = "VGND"
x = 11.520
y = 0.555
room = false
cuts = 1
reason = "the template's N row holds one licon"

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 12.000
y = 1.375
room = true
cuts = 2

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 12.480
y = 1.375
room = true
cuts = 2

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 12.960
y = 1.375
room = true
cuts = 1
reason = "neighbouring gate columns take the other contact row"

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 13.440
y = 1.375
room = false
cuts = 1
reason = "neighbouring gate columns take the other contact row"

[[connection]]
kind = "poly"
layer = "licon"
rule = "licon.2"
net = "A"
x = 13.920
y = 1.375
room = false
cuts = 1
reason = "neighbouring gate columns take the other contact row"

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 14.400
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 14.880
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 15.360
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 15.840
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 16.320
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 16.800
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 17.280
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 17.760
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 18.240
y = 1.665
room = true
cuts = 2

[[connection]]
kind = "pin"
layer = "mcon"
rule = "ct.2"
net = "Q"
x = 18.720
y = 1.665
room = true
cuts = 2

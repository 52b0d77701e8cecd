cell = "ncl_zero_a"
room = 0
doubled = 0

[[single]]
layer = "licon"
net = "VGND"
x = 0.480
y = 0.555
reason = "the template's N row holds one licon"

[[single]]
layer = "licon"
net = "VGND"
x = 0.960
y = 0.555
reason = "the template's N row holds one licon"

[[single]]
layer = "licon"
net = "VGND"
x = 1.440
y = 0.555
reason = "the template's N row holds one licon"

cell = "ncl_zero_b"
room = 0
doubled = 0

[[single]]
layer = "licon"
net = "VGND"
x = 0.480
y = 0.555
reason = "the template's N row holds one licon"

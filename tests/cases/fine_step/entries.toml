largest_step_ps = 1

[[entry]]
corner = "typical"
cell = "test_inv"
pin = "A"
table = "rise_transition"
slew = 0.5
load = 0.001

[[entry]]
corner = "typical"
cell = "test_inv"
pin = "A"
table = "cell_fall"
slew = 0.1
load = 0.01

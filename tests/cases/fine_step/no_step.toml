largest_step_ps = 0

[[entry]]
corner = "typical"
cell = "test_inv"
pin = "A"
table = "rise_transition"
slew = 0.5
load = 0.001

largest_step_ps = 1

[[entry]]
corner = "typical"
cell = "test_inv"
pin = "A"
table = "rise_transition"
slew = 0.5
load = 0.001
margin = 0.1

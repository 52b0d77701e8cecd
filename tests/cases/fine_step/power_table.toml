largest_step_ps = 1

[[entry]]
corner = "typical"
cell = "test_inv"
pin = "A"
table = "rise_power"
slew = 0.5
load = 0.001

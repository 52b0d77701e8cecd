largest_step_ps = 1

[[entry]]
corner = "typical"
cell = "test_inv

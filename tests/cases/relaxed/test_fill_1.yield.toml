# written for the relaxed-rule deck tests: rails only, no diffusion and no tap
cell = "test_fill_1"
room = 0
doubled = 0

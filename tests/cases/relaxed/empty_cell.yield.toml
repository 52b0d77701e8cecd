# written for the relaxed-rule deck tests: rails only, no diffusion and no tap
cell = "empty_cell"
room = 0
doubled = 0

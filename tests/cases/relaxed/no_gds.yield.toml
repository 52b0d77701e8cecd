# written for the relaxed-rule deck tests
cell = "no_gds"
room = 0
doubled = 0

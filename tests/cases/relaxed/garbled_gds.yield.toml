# written for the relaxed-rule deck tests
cell = "garbled_gds"
room = 0
doubled = 0

# written for the relaxed-rule deck tests
cell = "corner_left"
room = 0
doubled = 0

# written for the relaxed-rule deck tests
cell = "corner_bottom"
room = 0
doubled = 0

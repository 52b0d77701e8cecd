# written for the relaxed-rule deck tests
cell = "clean"
room = 0
doubled = 0

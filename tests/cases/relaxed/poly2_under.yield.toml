# written for the relaxed-rule deck tests
cell = "poly2_under"
room = 0
doubled = 0

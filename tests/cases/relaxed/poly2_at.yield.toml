# written for the relaxed-rule deck tests
cell = "poly2_at"
room = 0
doubled = 0

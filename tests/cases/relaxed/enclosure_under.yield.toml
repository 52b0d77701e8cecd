# written for the relaxed-rule deck tests
cell = "enclosure_under"
room = 0
doubled = 0

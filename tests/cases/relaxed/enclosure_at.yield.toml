# written for the relaxed-rule deck tests
cell = "enclosure_at"
room = 0
doubled = 0

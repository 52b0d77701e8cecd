# written for the relaxed-rule deck tests: the layout holds every relaxed value, the report claims a spot
cell = "claim_not_found"
room = 0
doubled = 0

[[relaxed]]
layer = "poly"
rule = "poly.2"
x = 1.015
y = 2.0
reason = "a claim with nothing under it"

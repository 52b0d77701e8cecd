# written for the relaxed-rule deck tests: the claim lies on the poly.2 marker
cell = "poly2_claimed"
room = 0
doubled = 0

[[relaxed]]
layer = "poly"
rule = "poly.2"
x = 1.0125
y = 2.0
reason = "poly gates 0.225 um apart"

# written for the relaxed-rule deck tests: a claim of a rule that the table does not hold
cell = "unknown_rule_claim"
room = 0
doubled = 0

[[relaxed]]
layer = "poly"
rule = "poly.99"
x = 1.015
y = 2.0
reason = "no such rule"

# written for the relaxed-rule deck tests: a rule that the deck has no check for
margin = 0.02

[[rule]]
name = "poly.2"
what = "poly spacing"
kit = 0.21
used = 0.23

[[rule]]
name = "poly.99"
what = "a rule the deck does not know"
kit = 0.1
used = 0.12

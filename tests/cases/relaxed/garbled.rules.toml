# written for the relaxed-rule deck tests: not TOML past this line
margin = 0.02
[[rule]
name = "poly.2"

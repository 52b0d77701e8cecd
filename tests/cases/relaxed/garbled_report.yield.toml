# written for the relaxed-rule deck tests: not TOML past this line
cell = "garbled_report"
room = = 3

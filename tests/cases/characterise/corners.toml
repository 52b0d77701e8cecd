kind = "cells"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.6
temp = 100

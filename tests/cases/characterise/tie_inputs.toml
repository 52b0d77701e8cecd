[[cell]]
name = "test_tie"
inputs = ["A"]
constant = { HI = "1", LO = "0" }

[[cell]]
name = "test_tie"
constant = { HI = "1", LO = "!HI" }

[[cell]]
name = "test_tie"
constant = { VPWR = "1", LO = "0" }

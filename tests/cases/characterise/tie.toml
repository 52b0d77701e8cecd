[[cell]]
name = "ncl_tie_1"
constant = { HI = "1", LO = "0" }

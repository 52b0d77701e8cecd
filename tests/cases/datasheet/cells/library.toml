# written by hand for tests/test_datasheet.py

[[cell]]
name = "test_th22"
inputs = ["A", "B"]
output = "Q"
next = "A & B | IQ & (A | B)"

[[cell]]
name = "test_tap"

[[cell]]
name = "test_tie"
constant = { HI = "1", LO = "0" }

[[cell]]
name = "test_c"
inputs = ["A", "B"]
output = "Q"
function = "A & B"
next = "A & B | IQ & (A | B)"

[[cell]]
name = "test_th33"
inputs = ["A", "B", "C"]
output = "Q"
next = "A & B & D | IQ & (A | B | C)"

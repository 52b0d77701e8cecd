[[cell]]
name = "test_th33"
inputs = ["A", "B", "C"]
output = "Q"
next = "A & B & C | IQ & (A | B | C"

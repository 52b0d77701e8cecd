[[cell]]
name = "ncl_th23_1"
inputs = ["A", "B", "C"]
output = "Q"
next = "A & B & C | IQ & (A | B | C)"

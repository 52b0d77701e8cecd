[[cell]]
name = "test_th23"
inputs = ["A", "B", "C"]
output = "Q"
next = "A & B | & C"

[[cell]]
name = "test_inv"
inputs = ["A"
output = "Y"

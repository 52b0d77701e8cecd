[[cell]]
name = "test_and"
inputs = ["A", "B"]
output = "Y"
function = "A & C"

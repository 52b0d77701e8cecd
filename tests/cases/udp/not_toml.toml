[[cell]
name = "test_th33"

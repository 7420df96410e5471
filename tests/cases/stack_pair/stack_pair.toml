name = "stack_pair"
inputs = ["N2", "D"]
outputs = ["N1"]

name = "stack_gate"
inputs = ["N2", "D"]
outputs = ["N1", "Y"]

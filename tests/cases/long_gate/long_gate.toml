name = "long_gate"
inputs = ["A"]
outputs = ["Y"]

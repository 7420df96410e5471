name = "chain_8"
inputs = ["A"]
outputs = ["Y"]

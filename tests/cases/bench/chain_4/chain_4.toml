name = "chain_4"
inputs = ["A"]
outputs = ["Y"]

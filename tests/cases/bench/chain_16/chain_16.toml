name = "chain_16"
inputs = ["A"]
outputs = ["Y"]

name = "chain_2"
inputs = ["A"]
outputs = ["Y"]

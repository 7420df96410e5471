name = "chain_16_resized"
inputs = ["A"]
outputs = ["Y"]

name = "chain_8_resized"
inputs = ["A"]
outputs = ["Y"]

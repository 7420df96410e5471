name = "chain_4_resized"
inputs = ["A"]
outputs = ["Y"]

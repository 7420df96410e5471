name = "chain_2_resized"
inputs = ["A"]
outputs = ["Y"]

name = "dcvs"
inputs = ["A"]
outputs = ["Y"]

name = "dcvs_resized"
inputs = ["A"]
outputs = ["Y"]

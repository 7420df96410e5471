name = "lc2_nets"
inputs = ["A", "VKEEP"]
outputs = ["Y"]

name = "lc2_nets_resized"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A", "VKEEP"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

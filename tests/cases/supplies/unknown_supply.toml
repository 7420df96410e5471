name = "unknown_supply"
supplies = ["VDDH", "VSS", "VDDX"]
inputs = ["A"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

name = "island_mid"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

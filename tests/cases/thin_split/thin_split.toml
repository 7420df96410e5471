name = "thin_split"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["N1", "AN"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

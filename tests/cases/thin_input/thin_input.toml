name = "thin_input"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["N1", "N2"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

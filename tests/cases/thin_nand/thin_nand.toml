name = "thin_nand"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A", "B"]
outputs = ["Y", "N1", "N2"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

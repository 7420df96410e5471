name = "island_under_gat_a4"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

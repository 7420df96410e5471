name = "island_pmos"
inputs = ["A"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

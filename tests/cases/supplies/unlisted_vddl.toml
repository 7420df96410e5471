name = "unlisted_vddl"
inputs = ["A"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

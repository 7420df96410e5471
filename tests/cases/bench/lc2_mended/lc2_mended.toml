name = "lc2_mended"
# The first placement of 46 devices, one Activ each, is 87 sites wide, over the
# default limit of 80.
max_sites = 120
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A", "VKEEP"]
outputs = ["Y"]

[[tie]]
kind = "ntap"
net = "VDDL"
length = 0.3

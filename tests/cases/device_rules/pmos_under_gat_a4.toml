name = "pmos_under_gat_a4"
inputs = ["A"]
outputs = ["Y"]

name = "pmos_at_gat_a4"
inputs = ["A"]
outputs = ["Y"]

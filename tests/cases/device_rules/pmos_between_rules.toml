name = "pmos_between_rules"
inputs = ["A"]
outputs = ["Y"]

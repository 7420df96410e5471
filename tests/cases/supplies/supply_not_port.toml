name = "supply_not_port"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["Y"]

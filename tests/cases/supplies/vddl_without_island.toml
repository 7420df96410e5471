name = "vddl_without_island"
supplies = ["VDDH", "VSS", "VDDL"]
inputs = ["A"]
outputs = ["Y"]

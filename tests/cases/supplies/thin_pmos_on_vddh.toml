name = "thin_pmos_on_vddh"
supplies = ["VDDH", "VSS"]
inputs = ["A"]
outputs = ["Y"]

name = "inverter_pair"
inputs = ["A"]
outputs = ["Y"]

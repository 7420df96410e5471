name = "width_at_act_a"
inputs = ["A"]
outputs = ["Y"]

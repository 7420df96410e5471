name = "fingers_under_act_a"
inputs = ["A"]
outputs = ["Y"]

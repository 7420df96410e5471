name = "nmos_under_gat_a3"
inputs = ["A"]
outputs = ["Y"]

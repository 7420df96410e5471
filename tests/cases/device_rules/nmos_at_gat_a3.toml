name = "nmos_at_gat_a3"
inputs = ["A"]
outputs = ["Y"]

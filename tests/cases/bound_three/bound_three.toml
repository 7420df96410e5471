name = "bound_three"
inputs = ["A", "B", "C"]
outputs = ["Y", "Z"]

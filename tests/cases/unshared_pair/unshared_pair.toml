name = "unshared_pair"
inputs = ["A", "B"]
outputs = ["Y"]

kind = "celement"
inputs = ["A", "B"]
output = "Y"

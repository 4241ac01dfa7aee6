kind = "celement"
inputs = ["A", "B"]
output = "Y"

[storage]
core_b = "!Y"

kind = "latch"
inputs = ["D", "GATE"]
output = "Q"
data = "D"
enable = "GATE"
control = ["gate_b", "gate_bb"]

[storage]
qint = "Q"
qint_b = "!Q"

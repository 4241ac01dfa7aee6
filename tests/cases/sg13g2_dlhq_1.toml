kind = "latch"
inputs = ["D", "GATE"]
output = "Q"
data = "D"
enable = "GATE"

[storage]
qint = "Q"
qint_b = "!Q"

* lef_cell: one input and one output on Metal1 pads, for the LEF tests

.SUBCKT lef_cell Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS

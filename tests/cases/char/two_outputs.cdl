* a cell with two outputs
.SUBCKT two_out A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
.ENDS

* AND2 built from a NAND2 subcircuit, called through one more level from the top
.include "two_level_lib.sp"

.SUBCKT top A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X2 A B Y VDD VSS and2
.ENDS

* generator benchmark: AND2 as a NAND2 and an inverter
.include "../../../cells/common.sp"

.subckt bench_and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B n VDD VSS beset_nand2
X1 n Y VDD VSS beset_inv
.ends

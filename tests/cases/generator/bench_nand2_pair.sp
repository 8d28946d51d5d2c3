* generator benchmark: two NAND2 on the same inputs, outputs apart
.include "../../../cells/common.sp"

.subckt bench_nand2_pair A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
X0 A B Y VDD VSS beset_nand2
X1 A B Z VDD VSS beset_nand2
.ends

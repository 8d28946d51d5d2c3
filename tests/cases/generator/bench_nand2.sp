* generator benchmark: NAND2 at the kit's sizes
.include "../../../cells/common.sp"

.subckt bench_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B Y VDD VSS beset_nand2
.ends

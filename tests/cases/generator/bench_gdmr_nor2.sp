* generator benchmark: GDMR NOR2 (two NOR2, guard gate, inverter)
.include "../../../cells/common.sp"

.subckt bench_gdmr_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B r1 VDD VSS beset_nor2
X1 A B r2 VDD VSS beset_nor2
X2 r1 r2 g VDD VSS beset_guard
X3 g Y VDD VSS beset_inv
.ends

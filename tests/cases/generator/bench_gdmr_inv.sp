* generator benchmark: GDMR inverter (two inverters, guard gate, inverter)
.include "../../../cells/common.sp"

.subckt bench_gdmr_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A r1 VDD VSS beset_inv
X1 A r2 VDD VSS beset_inv
X2 r1 r2 g VDD VSS beset_guard
X3 g Y VDD VSS beset_inv
.ends

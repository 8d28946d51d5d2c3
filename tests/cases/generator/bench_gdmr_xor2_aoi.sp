* generator benchmark: GDMR XOR2 (two XOR2 of a NOR2 into an AOI21, guard gate, inverter)
.include "../../../cells/common.sp"

.subckt bench_gdmr_xor2_aoi A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B r1 VDD VSS beset_xor2_aoi
X1 A B r2 VDD VSS beset_xor2_aoi
X2 r1 r2 g VDD VSS beset_guard
X3 g Y VDD VSS beset_inv
.ends

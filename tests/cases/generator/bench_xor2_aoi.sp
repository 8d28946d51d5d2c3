* generator benchmark: our ten-transistor XOR2, a NOR2 into an AOI21
.include "../../../cells/common.sp"

.subckt bench_xor2_aoi A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B Y VDD VSS beset_xor2_aoi
.ends

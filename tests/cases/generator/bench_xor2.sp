* generator benchmark: our twelve-transistor static XOR2
.include "../../../cells/common.sp"

.subckt bench_xor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B Y VDD VSS beset_xor2
.ends

* beset_guard2_1: the guard gate on its own
.include "common.sp"

.subckt beset_guard2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B Y VDD VSS beset_guard
.ends

* the guard gate of four devices, as beset_guard2_1 was before it was resized for critical charge; the
* writer, determinism and limit tests keep to it so that their counts stay fixed
.include "../../../cells/common.sp"

.subckt beset_guard2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B Y VDD VSS beset_guard
.ends

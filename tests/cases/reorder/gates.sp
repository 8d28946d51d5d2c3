* reorder test: the NAND2 and the guard gate of cells/common.sp side by side
.include "../../../cells/common.sp"

.subckt reorder_gates A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
X0 A B Y VDD VSS beset_nand2
X1 A B Z VDD VSS beset_guard
.ends

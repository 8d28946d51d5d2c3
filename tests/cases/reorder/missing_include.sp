* reorder test: an include of a file that is not there
.include "no_such_blocks.sp"

.subckt reorder_missing_include A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A Y VDD VSS beset_inv
.ends

* the four-device beset_tgf_inv_1, as it was before it was resized for critical charge; the search tests keep
* to it so that their counts stay fixed
.include "../../../cells/common.sp"

.subckt beset_tgf_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A n1 VDD VSS beset_inv
X1 n1 Y VDD VSS beset_tgate_on
.ends

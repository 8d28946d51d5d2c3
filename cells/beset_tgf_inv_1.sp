* beset_tgf_inv_1: inverter with a series transmission gate held on, which filters short transients
* on the output node. The gate widths match the inverter so that the filter adds resistance, not drive.
.include "common.sp"

.subckt beset_tgf_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A n1 VDD VSS beset_inv
X1 n1 Y VDD VSS beset_tgate_on
.ends

* beset_gdmr_nand2_1: guarded dual modular redundancy NAND2. Two NAND2 replicas drive the guard gate, which
* follows only while they agree, and the inverter restores the polarity.
* Sizes: every part keeps the kit's single-stage widths. On the critical-charge bench the cell exceeds
* sg13g2_nand2_1 at 1 fF and 300 fF and is softer at every load between, 23.4 to 180 fF, at tt and ss (0.34 to
* 0.87 of the kit cell's charge). The weakest node there is g, held by one series pair of the guard gate, and
* once it flips the inverter drives the load across. On the CDL, four parallel copies of each guard stack
* exceed the kit cell at every load, but that circuit needs 16 sites at least and the generator found no routing
* for it (doc/cells.md). A doubled output inverter is weaker at the heavy load, because a strike on g then pulls
* the load across faster.
.include "common.sp"

.subckt beset_gdmr_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A B r1 VDD VSS beset_nand2
X1 A B r2 VDD VSS beset_nand2
X2 r1 r2 g VDD VSS beset_guard
X3 g Y VDD VSS beset_inv
.ends

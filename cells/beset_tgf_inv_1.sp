* beset_tgf_inv_1: inverter with a series transmission gate held on, which filters short transients
* on the output node.
* Sizes: the inverter is two copies of the inv_1-sized part and the gate three. With one copy of each, a strike
* on Y upset it at about two thirds of the charge that upsets sg13g2_inv_1. A single inverter leaves Y's
* restoring current too weak at the heavy load, and two inverters with two gates filtered narrower input pulses
* than the single-copy cell; the third gate loads n1 and Y so that the filtering stays (doc/set_study.md).
.include "common.sp"

.subckt beset_tgf_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X0 A n1 VDD VSS beset_inv
X0b A n1 VDD VSS beset_inv
X1 n1 Y VDD VSS beset_tgate_on
X1b n1 Y VDD VSS beset_tgate_on
X1c n1 Y VDD VSS beset_tgate_on
.ends

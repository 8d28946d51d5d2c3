* beset_guard2_1: the guard gate on its own
* Sizes: every device is two copies of the kit's single-stage widths (NMOS 0.74u, PMOS 1.12u). With one copy,
* Y held high by the series PMOS at A = B = 0 upset at about three quarters of the charge of sg13g2_nand2_1's
* weakest state; doubling only the PMOS stack left A = B = 1 equal to the kit's series NMOS (doc/set_study.md).
.include "common.sp"

.subckt beset_guard2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP0b p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1b Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1b Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0b n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

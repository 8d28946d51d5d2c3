* generator benchmark: guard gate with every device doubled by a parallel repeat of its line
.include "../../../cells/common.sp"

.subckt bench_guard_x2 A B Y VDD VSS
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

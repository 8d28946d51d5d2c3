* generator benchmark: NAND2 with every device doubled by a parallel repeat of its line
.include "../../../cells/common.sp"

.subckt bench_nand2_x2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP0b Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1b Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0b Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1b n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

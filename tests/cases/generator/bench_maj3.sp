* generator benchmark: voter, a mirror majority gate and an output inverter, so that Y = AB + BC + CA
.include "../../../cells/common.sp"

.subckt bench_maj3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 yn C p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 yn B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 yn C n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 yn B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X0 yn Y VDD VSS beset_inv
.ends

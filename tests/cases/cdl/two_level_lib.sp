* subcircuits for two_level.sp

.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

.subckt and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X1 A B n1 VDD VSS nand2
MP0 Y n1 VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u ng=1
MN0 Y n1 VSS VSS sg13_lv_nmos w=740n l=130.00n ng=1
.ends and2

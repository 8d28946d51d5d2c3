* reorder test: a NAND3 whose pull-down stack of three has a different size on every device
.subckt reorder_chain3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n2 B n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MN2 n2 C VSS VSS sg13_lv_nmos
+ w=2.22u l=0.15u ng=3
.ends

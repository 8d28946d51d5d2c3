* reorder test: a device line with a parameter before its model
.subckt reorder_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD w=1.12u sg13_lv_pmos l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* BESET building blocks shared by the cell descriptions

* guard gate: an inverting C-element without keeper, so Y follows !A only while A and B agree
* and floats otherwise. Stack devices keep the kit's single-stage widths (NMOS 0.74u, PMOS 1.12u).
.subckt beset_guard A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* inverter, sized as sg13g2_inv_1
.subckt beset_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* transmission gate held on: NMOS gate at VDD, PMOS gate at VSS
.subckt beset_tgate_on P Q VDD VSS
*.PININFO P:B Q:B VDD:B VSS:B
MP0 Q VSS P VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Q VDD P VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* two-input NAND, sized as sg13g2_nand2_1
.subckt beset_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* static XOR of twelve transistors: the input inverters and a complementary stage whose pull-up conducts
* for A = 0, B = 1 or A = 1, B = 0 and whose pull-down conducts for A = B. Every device has the inverter's width,
* so that neighbours in a row can share their diffusion.
.subckt beset_xor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X0 A An VDD VSS beset_inv
X1 B Bn VDD VSS beset_inv
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y Bn p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 p2 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 Y B p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y An n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 n2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* XOR2 of ten transistors: a NOR2 whose output n drives an AOI21 with A and B, so that Y = !(A&B | n). It needs
* no input inverters; the AOI21's pull-down and its PMOS stack keep the inverter's widths, and so does the NOR2.
.subckt beset_xor2_aoi A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 n B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 Y n p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 Y B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

* two-input NOR, sized as sg13g2_nor2_1
.subckt beset_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

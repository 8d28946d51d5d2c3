* beset_stbuf_1: Schmitt-trigger buffer. A six-transistor Schmitt trigger inverts A into yn, and the output
* stage restores the polarity, so Y = A.
* Sizes, from the critical-charge bench at every load of our Liberty index (doc/set_study.md): the series stacks
* are three parallel copies of the kit's single-stage widths (NMOS 0.74u, PMOS 1.12u), the feedback devices 0.5u,
* and the output stage is the kit inverter with a 0.3u PMOS beside it. A strike on yn against its held level
* turns on a feedback device, which pulls the stack's inner node towards the other rail and starves the stack
* that should restore yn, so yn stays flipped while the output stage swings the load. Three copies of each stack
* restore yn soon enough that the cell exceeds sg13g2_buf_1 at every load of the index at tt and ss.
* With the kit inverter alone, Y ties sg13g2_buf_1 at the heavy load, and a stronger output stage pulls the load
* across sooner once yn flips. A 0.3u PMOS, the narrowest that takes a contact, lifts Y past the kit cell.
.include "common.sp"

.subckt beset_stbuf_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP0b p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP0c p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 yn A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1b yn A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1c yn A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 p1 yn VSS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MN1 yn A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1b yn A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1c yn A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0b n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN0c n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 n1 yn VDD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X0 yn Y VDD VSS beset_inv
MP3 Y yn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

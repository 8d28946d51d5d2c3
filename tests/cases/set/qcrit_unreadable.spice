* qcrit_hold with an inductor, a line that the netlist reader does not take
.subckt qcrit_hold Y A B VDD VSS
XP1 P A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y B P VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y B N VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
L1 Y VSS 1n
.ends qcrit_hold

* qcrit_hold: a guard gate with no keeper, whose output holds its level on 100 fF once both stacks are off
.subckt qcrit_hold Y A B VDD VSS
XP1 P A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XP2 Y B P VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XN2 Y B N VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XN1 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
C1 Y VSS 100f
.ends qcrit_hold

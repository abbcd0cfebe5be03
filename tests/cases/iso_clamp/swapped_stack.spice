* vo_iso_1 with A's NMOS on VSS and SLEEP's between it and the NAND output
.subckt vo_iso_1 A SLEEP X VDD VSS
MMPA nand A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MMPS nand SLEEP VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MMPX X nand VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNA n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MMNS nand SLEEP n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MMNX X nand VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt vo_dfftm_1 CLK D SLEEP PARK Q VGND VDD VSS
.ends

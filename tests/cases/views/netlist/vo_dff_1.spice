.subckt vo_dff_1 CLK D Q VDD VSS
.ends

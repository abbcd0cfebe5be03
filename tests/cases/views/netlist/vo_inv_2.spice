.subckt vo_inv_2 A Y VDD VSS
.ends

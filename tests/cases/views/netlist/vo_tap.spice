.subckt vo_tap VDD VSS
.ends

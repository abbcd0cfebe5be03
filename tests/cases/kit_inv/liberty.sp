kit_inv liberty: sg13g2_inv_2 alone at one Liberty table point; rise and fall delay into a lumped load, and leakage at A = 0 and A = 1
.include kit_inv.header.spice
.include kit_inv.kitcell.spice

* tramp (the input's 0-100% ramp), cload and th (the delay threshold over vdd) come with the header
Vdd vdd 0 {vdd}
Vin a 0 PULSE(0 {vdd} 0.2n {tramp} {tramp} 2.3n 5n)
xdut y a vdd 0 sg13g2_inv_2
Cload y 0 {cload}

* leakage states: A = 0, and A = vdd from a source of its own, whose current is the pin's
Vdd0 vdd0 0 {vdd}
xa0 y0 0 vdd0 0 sg13g2_inv_2
Vdd1 vdd1 0 {vdd}
Vin1 a1 0 {vdd}
xa1 y1 a1 vdd1 0 sg13g2_inv_2

* at most 1 ps a step: 5000 steps over 5 ns
.tran 1p 5n 0 1p

.meas tran vdd_v find v(vdd) at=0.1n
.meas tran fall_s trig v(a) val='th*vdd' rise=1 targ v(y) val='th*vdd' fall=1
.meas tran rise_s trig v(a) val='th*vdd' fall=1 targ v(y) val='th*vdd' rise=1
.meas tran i_a0_a find i(Vdd0) at=0.1n
.meas tran i_a1_a find i(Vdd1) at=0.1n
.meas tran iin_a1_a find i(Vin1) at=0.1n
.end

kit_dand4 liberty: sg13g2_and4_1 alone at one Liberty table point, B C D high; A->X rise and fall into a lumped load
.include kit_dand4.header.spice
.include kit_dand4.kitcell.spice

* tramp (the input's 0-100% ramp), cload and th (the delay threshold over vdd) come with the header
Vdd vdd 0 {vdd}
Vin a 0 PULSE(0 {vdd} 0.2n {tramp} {tramp} 4.8n 10n)
xdut x a vdd vdd vdd vdd 0 sg13g2_and4_1
Cload x 0 {cload}

* at most 1 ps a step: 10000 steps over 10 ns; X settles before A falls at 5 ns
.tran 1p 10n 0 1p

.meas tran vdd_v find v(vdd) at=0.1n
.meas tran rise_s trig v(a) val='th*vdd' rise=1 targ v(x) val='th*vdd' rise=1
.meas tran fall_s trig v(a) val='th*vdd' fall=1 targ v(x) val='th*vdd' fall=1
.end

kit_dff liberty: sg13g2_dfrbpq_1 alone at one Liberty table point, RESET_B high; CLK->Q rise and fall into a lumped load
.include kit_dff.header.spice
.include kit_dff.kitcell.spice

* tramp (the clock's 0-100% ramp), cload and th (the delay threshold over vdd) come with the header
Vdd vdd 0 {vdd}
Vrb rb 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n {tramp} {tramp} 3n 6n)
xdut q clk d rb vdd 0 sg13g2_dfrbpq_1
Cload q 0 {cload}

* D is 0 at the first clock rise (1 ns), 1 at the second (7 ns) and 0 at the third (13 ns), each 4 ns ahead
Vd d 0 PWL(0 0 3n 0 3.04n {vdd} 9n {vdd} 9.04n 0)

* at most 1 ps a step: 16000 steps over 16 ns
.tran 1p 16n 0 1p

.meas tran vdd_v find v(vdd) at=0.1n
.meas tran rise_s trig v(clk) val='th*vdd' rise=2 targ v(q) val='th*vdd' rise=1 td=6n
.meas tran fall_s trig v(clk) val='th*vdd' rise=3 targ v(q) val='th*vdd' fall=1 td=12n
.end

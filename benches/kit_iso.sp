kit_iso: vo_iso_1 (SLEEP high) against the kit's sg13g2_and2_1 (B high), A->X of both edges, energy per cycle and leakage of the four input states; ideal 40 ps ramp, 4 sg13g2_inv_1 loads on each X
.include kit_iso.header.spice
.include kit_iso.cells.spice
.include kit_iso.kitcell.spice
.include kit_iso.loads.spice

.param tramp=40p
.param tper=2n
.param tfirst=0.5n

Vin a 0 PULSE(0 {vdd} {tfirst} {tramp} {tramp} {tper/2-tramp} {tper})
Vhi hi 0 {vdd}

* loads
* Four sg13g2_inv_1 inputs on each X, the same for both cells: that inverter has the devices of the
* kit cell's output stage (1.12/0.74 um), so this is its FO4.
Vdd_load vdd_load 0 {vdd}

* vo_iso_1 (ports A SLEEP X VDD VSS)
Vdd_vo_dut vdd_vo_dut 0 {vdd}
xvo_dut a hi vo_x vdd_vo_dut 0 vo_iso_1
xvo_ld1 vo_l1 vo_x vdd_load 0 sg13g2_inv_1
xvo_ld2 vo_l2 vo_x vdd_load 0 sg13g2_inv_1
xvo_ld3 vo_l3 vo_x vdd_load 0 sg13g2_inv_1
xvo_ld4 vo_l4 vo_x vdd_load 0 sg13g2_inv_1

* sg13g2_and2_1 (ports X A B VDD VSS)
Vdd_kit_dut vdd_kit_dut 0 {vdd}
xkit_dut kit_x a hi vdd_kit_dut 0 sg13g2_and2_1
xkit_ld1 kit_l1 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld2 kit_l2 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld3 kit_l3 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld4 kit_l4 kit_x vdd_load 0 sg13g2_inv_1

* leakage states
* Four more copies of each cell, alone on their own supplies, with their high inputs on a source of
* their own and their low inputs on 0: A SLEEP (the kit's A B) = 00 01 10 11 (s1 to s4).
Vdd_vo_s1 vdd_vo_s1 0 {vdd}
Vhi_vo_s1 vo_h1 0 {vdd}
xvo_s1 0 0 vo_x1 vdd_vo_s1 0 vo_iso_1
Vdd_vo_s2 vdd_vo_s2 0 {vdd}
Vhi_vo_s2 vo_h2 0 {vdd}
xvo_s2 0 vo_h2 vo_x2 vdd_vo_s2 0 vo_iso_1
Vdd_vo_s3 vdd_vo_s3 0 {vdd}
Vhi_vo_s3 vo_h3 0 {vdd}
xvo_s3 vo_h3 0 vo_x3 vdd_vo_s3 0 vo_iso_1
Vdd_vo_s4 vdd_vo_s4 0 {vdd}
Vhi_vo_s4 vo_h4 0 {vdd}
xvo_s4 vo_h4 vo_h4 vo_x4 vdd_vo_s4 0 vo_iso_1
Vdd_kit_s1 vdd_kit_s1 0 {vdd}
Vhi_kit_s1 kit_h1 0 {vdd}
xkit_s1 kit_x1 0 0 vdd_kit_s1 0 sg13g2_and2_1
Vdd_kit_s2 vdd_kit_s2 0 {vdd}
Vhi_kit_s2 kit_h2 0 {vdd}
xkit_s2 kit_x2 0 kit_h2 vdd_kit_s2 0 sg13g2_and2_1
Vdd_kit_s3 vdd_kit_s3 0 {vdd}
Vhi_kit_s3 kit_h3 0 {vdd}
xkit_s3 kit_x3 kit_h3 0 vdd_kit_s3 0 sg13g2_and2_1
Vdd_kit_s4 vdd_kit_s4 0 {vdd}
Vhi_kit_s4 kit_h4 0 {vdd}
xkit_s4 kit_x4 kit_h4 kit_h4 vdd_kit_s4 0 sg13g2_and2_1

* at most 1 ps a step: 4500 steps over 4.5 ns
.tran 1p 4.5n 0 1p

* corner and period
.meas tran vdd_v find v(vdd_vo_dut) at=0.1n
.meas tran tper_s param='tper'

* second period: A rises at tfirst + tper and falls at tfirst + 1.5 tper
.meas tran vo_a_rise_s trig v(a) val='vdd/2' rise=2 targ v(vo_x) val='vdd/2' rise=2
.meas tran vo_a_fall_s trig v(a) val='vdd/2' fall=2 targ v(vo_x) val='vdd/2' fall=2
.meas tran kit_a_rise_s trig v(a) val='vdd/2' rise=2 targ v(kit_x) val='vdd/2' rise=2
.meas tran kit_a_fall_s trig v(a) val='vdd/2' fall=2 targ v(kit_x) val='vdd/2' fall=2

* charge from the cell's own supply over the second period
.meas tran vo_q_c integ i(Vdd_vo_dut) from='tfirst+tper-tper/4' to='tfirst+2*tper-tper/4'
.meas tran kit_q_c integ i(Vdd_kit_dut) from='tfirst+tper-tper/4' to='tfirst+2*tper-tper/4'

* VDD current of each state
.meas tran vo_i_s1_a find i(Vdd_vo_s1) at='tfirst+2*tper-tper/4'
.meas tran vo_i_s2_a find i(Vdd_vo_s2) at='tfirst+2*tper-tper/4'
.meas tran vo_i_s3_a find i(Vdd_vo_s3) at='tfirst+2*tper-tper/4'
.meas tran vo_i_s4_a find i(Vdd_vo_s4) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s1_a find i(Vdd_kit_s1) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s2_a find i(Vdd_kit_s2) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s3_a find i(Vdd_kit_s3) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s4_a find i(Vdd_kit_s4) at='tfirst+2*tper-tper/4'

* static power into the high input pins of each state (gate leakage x pin voltage), as a Liberty counts it
.meas tran vo_pin_s1_w find par('-v(vo_h1)*i(Vhi_vo_s1)') at='tfirst+2*tper-tper/4'
.meas tran vo_pin_s2_w find par('-v(vo_h2)*i(Vhi_vo_s2)') at='tfirst+2*tper-tper/4'
.meas tran vo_pin_s3_w find par('-v(vo_h3)*i(Vhi_vo_s3)') at='tfirst+2*tper-tper/4'
.meas tran vo_pin_s4_w find par('-v(vo_h4)*i(Vhi_vo_s4)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s1_w find par('-v(kit_h1)*i(Vhi_kit_s1)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s2_w find par('-v(kit_h2)*i(Vhi_kit_s2)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s3_w find par('-v(kit_h3)*i(Vhi_kit_s3)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s4_w find par('-v(kit_h4)*i(Vhi_kit_s4)') at='tfirst+2*tper-tper/4'

* output of each state, which kit_compare.py holds to the state
.meas tran vo_out_s1_v find v(vo_x1) at='tfirst+2*tper-tper/4'
.meas tran vo_out_s2_v find v(vo_x2) at='tfirst+2*tper-tper/4'
.meas tran vo_out_s3_v find v(vo_x3) at='tfirst+2*tper-tper/4'
.meas tran vo_out_s4_v find v(vo_x4) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s1_v find v(kit_x1) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s2_v find v(kit_x2) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s3_v find v(kit_x3) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s4_v find v(kit_x4) at='tfirst+2*tper-tper/4'

.end

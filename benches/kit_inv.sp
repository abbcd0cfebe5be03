kit_inv: vo_inv_2 against the kit's sg13g2_inv_2, FO4 delay, switching energy and leakage; ramp through a same-cell driver, 4 same-cell loads
.include kit_inv.header.spice
.include kit_inv.cells.spice
.include kit_inv.kitcell.spice

.param tramp=40p
.param tper=2n
.param tfirst=0.5n

Vin in 0 PULSE(0 {vdd} {tfirst} {tramp} {tramp} {tper/2-tramp} {tper})

* vo_inv_2 (ports A Y VDD VSS)
* The driver also drives three dummies, so the cell's input is an FO4 edge too. The cell under
* test has a supply of its own, whose charge is its energy.
Vdd_vo vdd_vo 0 {vdd}
Vdd_vo_dut vdd_vo_dut 0 {vdd}
xvo_drv in vo_a vdd_vo 0 vo_inv_2
xvo_sh1 vo_a vo_s1 vdd_vo 0 vo_inv_2
xvo_sh2 vo_a vo_s2 vdd_vo 0 vo_inv_2
xvo_sh3 vo_a vo_s3 vdd_vo 0 vo_inv_2
xvo_dut vo_a vo_y vdd_vo_dut 0 vo_inv_2
xvo_ld1 vo_y vo_l1 vdd_vo 0 vo_inv_2
xvo_ld2 vo_y vo_l2 vdd_vo 0 vo_inv_2
xvo_ld3 vo_y vo_l3 vdd_vo 0 vo_inv_2
xvo_ld4 vo_y vo_l4 vdd_vo 0 vo_inv_2

* sg13g2_inv_2 (ports Y A VDD VSS)
Vdd_kit vdd_kit 0 {vdd}
Vdd_kit_dut vdd_kit_dut 0 {vdd}
xkit_drv kit_a in vdd_kit 0 sg13g2_inv_2
xkit_sh1 kit_s1 kit_a vdd_kit 0 sg13g2_inv_2
xkit_sh2 kit_s2 kit_a vdd_kit 0 sg13g2_inv_2
xkit_sh3 kit_s3 kit_a vdd_kit 0 sg13g2_inv_2
xkit_dut kit_y kit_a vdd_kit_dut 0 sg13g2_inv_2
xkit_ld1 kit_l1 kit_y vdd_kit 0 sg13g2_inv_2
xkit_ld2 kit_l2 kit_y vdd_kit 0 sg13g2_inv_2
xkit_ld3 kit_l3 kit_y vdd_kit 0 sg13g2_inv_2
xkit_ld4 kit_l4 kit_y vdd_kit 0 sg13g2_inv_2

* leakage states
* Two more copies of each cell, alone on their own supplies: A = 0 (state 1) and A = vdd (state 2),
* each input on a source of its own.
Vdd_vo_s1 vdd_vo_s1 0 {vdd}
Vin_vo_s1 vo_lo 0 0
xvo_s1 vo_lo vo_y1 vdd_vo_s1 0 vo_inv_2
Vdd_vo_s2 vdd_vo_s2 0 {vdd}
Vin_vo_s2 vo_hi 0 {vdd}
xvo_s2 vo_hi vo_y2 vdd_vo_s2 0 vo_inv_2
Vdd_kit_s1 vdd_kit_s1 0 {vdd}
Vin_kit_s1 kit_lo 0 0
xkit_s1 kit_y1 kit_lo vdd_kit_s1 0 sg13g2_inv_2
Vdd_kit_s2 vdd_kit_s2 0 {vdd}
Vin_kit_s2 kit_hi 0 {vdd}
xkit_s2 kit_y2 kit_hi vdd_kit_s2 0 sg13g2_inv_2

* at most 1 ps a step: 4500 steps over 4.5 ns
.tran 1p 4.5n 0 1p

* corner and period
.meas tran vdd_v find v(vdd_vo_dut) at=0.1n
.meas tran tper_s param='tper'

* second period: the cell's input falls at tfirst + tper, rises at tfirst + 1.5 tper
.meas tran vo_rise_s trig v(vo_a) val='vdd/2' fall=2 targ v(vo_y) val='vdd/2' rise=2
.meas tran vo_fall_s trig v(vo_a) val='vdd/2' rise=2 targ v(vo_y) val='vdd/2' fall=2
.meas tran kit_rise_s trig v(kit_a) val='vdd/2' fall=2 targ v(kit_y) val='vdd/2' rise=2
.meas tran kit_fall_s trig v(kit_a) val='vdd/2' rise=2 targ v(kit_y) val='vdd/2' fall=2

* charge from the cell's own supply over the second period
.meas tran vo_q_c integ i(Vdd_vo_dut) from='tfirst+tper-tper/4' to='tfirst+2*tper-tper/4'
.meas tran kit_q_c integ i(Vdd_kit_dut) from='tfirst+tper-tper/4' to='tfirst+2*tper-tper/4'

* VDD current of each state
.meas tran vo_i_s1_a find i(Vdd_vo_s1) at='tfirst+2*tper-tper/4'
.meas tran vo_i_s2_a find i(Vdd_vo_s2) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s1_a find i(Vdd_kit_s1) at='tfirst+2*tper-tper/4'
.meas tran kit_i_s2_a find i(Vdd_kit_s2) at='tfirst+2*tper-tper/4'

* static power into the input pin of each state (gate leakage x pin voltage), as a Liberty counts it
.meas tran vo_pin_s1_w find par('-v(vo_lo)*i(Vin_vo_s1)') at='tfirst+2*tper-tper/4'
.meas tran vo_pin_s2_w find par('-v(vo_hi)*i(Vin_vo_s2)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s1_w find par('-v(kit_lo)*i(Vin_kit_s1)') at='tfirst+2*tper-tper/4'
.meas tran kit_pin_s2_w find par('-v(kit_hi)*i(Vin_kit_s2)') at='tfirst+2*tper-tper/4'

* output of each state, which kit_compare.py holds to the state
.meas tran vo_out_s1_v find v(vo_y1) at='tfirst+2*tper-tper/4'
.meas tran vo_out_s2_v find v(vo_y2) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s1_v find v(kit_y1) at='tfirst+2*tper-tper/4'
.meas tran kit_out_s2_v find v(kit_y2) at='tfirst+2*tper-tper/4'

.end

kit_dand4: vo_dand4_1 (VGND on VSS) against the kit's sg13g2_and4_1, B C D high: CLK->Y and A->Y of ours against A->X of the kit, energy per cycle; ideal 40 ps ramps, 4 sg13g2_inv_1 loads on each output
.include kit_dand4.header.spice
.include kit_dand4.cells.spice
.include kit_dand4.kitcell.spice
.include kit_dand4.loads.spice

.param tramp=40p
.param tper=2n
.param tfirst=0.5n

* clock and inputs
* CLK rises at tfirst + k tper. Our A alternates between two kinds of cycle. In even cycles it rises
* 0.15 tper before CLK, so CLK->Y is taken. In odd cycles it rises tper/4 after CLK, as the latest
* input while CLK is high, so A->Y is taken. It falls 0.1 tper after CLK falls in both, and is the
* sum of two pulse trains in series. The kit's A rises tper/4 after each CLK rise and falls with
* ours. Y and X rise and fall once a cycle.
Vclk clk 0 PULSE(0 {vdd} {tfirst} {tramp} {tramp} {tper/2-tramp} {tper})
Vhi hi 0 {vdd}
Va_even vo_a vo_a_odd PULSE(0 {vdd} {tfirst-0.15*tper} {tramp} {tramp} {0.75*tper-tramp} {2*tper})
Va_odd vo_a_odd 0 PULSE(0 {vdd} {tfirst+1.25*tper} {tramp} {tramp} {0.35*tper-tramp} {2*tper})
Vkit_a kit_a 0 PULSE(0 {vdd} {tfirst+tper/4} {tramp} {tramp} {0.35*tper-tramp} {tper})

* loads
* Four sg13g2_inv_1 inputs on each output, the same for both cells: that inverter has the devices of
* the kit cell's output stage (1.12/0.74 um), so this is its FO4.
Vdd_load vdd_load 0 {vdd}

* vo_dand4_1 (ports CLK A B C D Y VGND VDD VSS)
Vdd_vo_dut vdd_vo_dut 0 {vdd}
xvo_dut clk vo_a hi hi hi vo_y 0 vdd_vo_dut 0 vo_dand4_1
xvo_ld1 vo_l1 vo_y vdd_load 0 sg13g2_inv_1
xvo_ld2 vo_l2 vo_y vdd_load 0 sg13g2_inv_1
xvo_ld3 vo_l3 vo_y vdd_load 0 sg13g2_inv_1
xvo_ld4 vo_l4 vo_y vdd_load 0 sg13g2_inv_1

* sg13g2_and4_1 (ports X A B C D VDD VSS)
Vdd_kit_dut vdd_kit_dut 0 {vdd}
xkit_dut kit_x kit_a hi hi hi vdd_kit_dut 0 sg13g2_and4_1
xkit_ld1 kit_l1 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld2 kit_l2 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld3 kit_l3 kit_x vdd_load 0 sg13g2_inv_1
xkit_ld4 kit_l4 kit_x vdd_load 0 sg13g2_inv_1

* at most 1 ps a step: 8500 steps over 8.5 ns
.tran 1p 8.5n 0 1p

* corner and period
.meas tran vdd_v find v(vdd_vo_dut) at=0.1n
.meas tran tper_s param='tper'

* third cycle (even): CLK->Y of both edges; fourth (odd): A->Y, and the kit's A->X of both edges
.meas tran vo_clk_rise_s trig v(clk) val='vdd/2' rise=3 targ v(vo_y) val='vdd/2' rise=1 td='tfirst+2*tper'
.meas tran vo_clk_fall_s trig v(clk) val='vdd/2' fall=3 targ v(vo_y) val='vdd/2' fall=1 td='tfirst+2.5*tper'
.meas tran vo_a_rise_s trig v(vo_a) val='vdd/2' rise=1 td='tfirst+3*tper' targ v(vo_y) val='vdd/2' rise=1 td='tfirst+3*tper'
.meas tran kit_a_rise_s trig v(kit_a) val='vdd/2' rise=1 td='tfirst+3*tper' targ v(kit_x) val='vdd/2' rise=1 td='tfirst+3*tper'
.meas tran kit_a_fall_s trig v(kit_a) val='vdd/2' fall=1 td='tfirst+3*tper' targ v(kit_x) val='vdd/2' fall=1 td='tfirst+3*tper'

* charge per cycle from the cell's own supply, over the third and fourth cycles
.meas tran vo_q2_c integ i(Vdd_vo_dut) from='tfirst+1.75*tper' to='tfirst+3.75*tper'
.meas tran kit_q2_c integ i(Vdd_kit_dut) from='tfirst+1.75*tper' to='tfirst+3.75*tper'
.meas tran vo_q_c param='vo_q2_c/2'
.meas tran kit_q_c param='kit_q2_c/2'

.end

kit_dff: vo_dff_1 against the kit's sg13g2_dfrbpq_1 (RESET_B high), CLK->Q of both Q edges and energy per clock cycle; ideal CLK and D ramps, 4 sg13g2_inv_1 loads on Q
.include kit_dff.header.spice
.include kit_dff.cells.spice
.include kit_dff.kitcell.spice
.include kit_dff.loads.spice

.param tramp=40p
.param tper=2n
.param tfirst=0.5n

* clock and data
* D moves tper/4 after each clock rise, which leaves 1.5 ns of setup and 0.5 ns of hold. D toggles
* every cycle, so Q does too. The first rise loads a known 0 and the second a 1; both are discarded.
Vclk clk 0 PULSE(0 {vdd} {tfirst} {tramp} {tramp} {tper/2-tramp} {tper})
Vd d 0 PULSE(0 {vdd} {tfirst+tper/4} {tramp} {tramp} {tper-tramp} {2*tper})

* loads
* Four sg13g2_inv_1 inputs on each Q, the same for both cells: that inverter equals both cells'
* output stage (1.12/0.74 um), so this is the output stage's FO4.
Vdd_load vdd_load 0 {vdd}

* vo_dff_1 (ports CLK D Q VDD VSS)
Vdd_vo_dut vdd_vo_dut 0 {vdd}
xvo_dut clk d vo_q vdd_vo_dut 0 vo_dff_1
xvo_ld1 vo_l1 vo_q vdd_load 0 sg13g2_inv_1
xvo_ld2 vo_l2 vo_q vdd_load 0 sg13g2_inv_1
xvo_ld3 vo_l3 vo_q vdd_load 0 sg13g2_inv_1
xvo_ld4 vo_l4 vo_q vdd_load 0 sg13g2_inv_1

* sg13g2_dfrbpq_1 (ports Q CLK D RESET_B VDD VSS)
Vdd_kit_dut vdd_kit_dut 0 {vdd}
xkit_dut kit_q clk d vdd_load vdd_kit_dut 0 sg13g2_dfrbpq_1
xkit_ld1 kit_l1 kit_q vdd_load 0 sg13g2_inv_1
xkit_ld2 kit_l2 kit_q vdd_load 0 sg13g2_inv_1
xkit_ld3 kit_l3 kit_q vdd_load 0 sg13g2_inv_1
xkit_ld4 kit_l4 kit_q vdd_load 0 sg13g2_inv_1

* at most 1 ps a step: 9500 steps over 9.5 ns
.tran 1p 9.5n 0 1p

* corner and period
.meas tran vdd_v find v(vdd_vo_dut) at=0.1n
.meas tran tper_s param='tper'

* third clock rise: Q falls; fourth: Q rises
.meas tran vo_clkq_fall_s trig v(clk) val='vdd/2' rise=3 targ v(vo_q) val='vdd/2' fall=1 td='tfirst+2*tper'
.meas tran vo_clkq_rise_s trig v(clk) val='vdd/2' rise=4 targ v(vo_q) val='vdd/2' rise=1 td='tfirst+3*tper'
.meas tran kit_clkq_fall_s trig v(clk) val='vdd/2' rise=3 targ v(kit_q) val='vdd/2' fall=1 td='tfirst+2*tper'
.meas tran kit_clkq_rise_s trig v(clk) val='vdd/2' rise=4 targ v(kit_q) val='vdd/2' rise=1 td='tfirst+3*tper'

* charge per clock cycle from the cell's own supply, over the cycles of those two edges
.meas tran vo_q2_c integ i(Vdd_vo_dut) from='tfirst+1.75*tper' to='tfirst+3.75*tper'
.meas tran kit_q2_c integ i(Vdd_kit_dut) from='tfirst+1.75*tper' to='tfirst+3.75*tper'
.meas tran vo_q_c param='vo_q2_c/2'
.meas tran kit_q_c param='kit_q2_c/2'

.end

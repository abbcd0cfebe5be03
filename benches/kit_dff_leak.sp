kit_dff_leak: leakage of vo_dff_1 and the kit's sg13g2_dfrbpq_1 (RESET_B high), mean of the kit Liberty's eight states; VDD current, input pins' static power and Q of each state
.include kit_dff.header.spice
.include kit_dff.cells.spice
.include kit_dff.kitcell.spice

* states
* Eight copies of each cell, alone with every pin on a source of its own, hold the states of the
* kit's Liberty with RESET_B high: CLK D Q = 000 010 100 110 001 011 101 111 (s1 to s8). The .ic
* lines set both latches (m mb, s sb; the kit's net6 net4, net5 net2) for the operating point and
* let go at time 0. A state reached by clock
* edges settles over microseconds instead, which would read as leakage; a .nodeset was lost
* where ngspice fell back on gmin stepping.

* vo_dff_1 (ports CLK D Q VDD VSS)
Vdd_vo_s1 vdd_vo_s1 0 {vdd}
Vclk_vo_s1 vo_c1 0 0
Vd_vo_s1 vo_d1 0 0
xvo_s1 vo_c1 vo_d1 vo_q1 vdd_vo_s1 0 vo_dff_1
.ic v(xvo_s1.m)={vdd} v(xvo_s1.mb)=0 v(xvo_s1.s)=0 v(xvo_s1.sb)={vdd}
Vdd_vo_s2 vdd_vo_s2 0 {vdd}
Vclk_vo_s2 vo_c2 0 0
Vd_vo_s2 vo_d2 0 {vdd}
xvo_s2 vo_c2 vo_d2 vo_q2 vdd_vo_s2 0 vo_dff_1
.ic v(xvo_s2.m)=0 v(xvo_s2.mb)={vdd} v(xvo_s2.s)=0 v(xvo_s2.sb)={vdd}
Vdd_vo_s3 vdd_vo_s3 0 {vdd}
Vclk_vo_s3 vo_c3 0 {vdd}
Vd_vo_s3 vo_d3 0 0
xvo_s3 vo_c3 vo_d3 vo_q3 vdd_vo_s3 0 vo_dff_1
.ic v(xvo_s3.m)={vdd} v(xvo_s3.mb)=0 v(xvo_s3.s)=0 v(xvo_s3.sb)={vdd}
Vdd_vo_s4 vdd_vo_s4 0 {vdd}
Vclk_vo_s4 vo_c4 0 {vdd}
Vd_vo_s4 vo_d4 0 {vdd}
xvo_s4 vo_c4 vo_d4 vo_q4 vdd_vo_s4 0 vo_dff_1
.ic v(xvo_s4.m)={vdd} v(xvo_s4.mb)=0 v(xvo_s4.s)=0 v(xvo_s4.sb)={vdd}
Vdd_vo_s5 vdd_vo_s5 0 {vdd}
Vclk_vo_s5 vo_c5 0 0
Vd_vo_s5 vo_d5 0 0
xvo_s5 vo_c5 vo_d5 vo_q5 vdd_vo_s5 0 vo_dff_1
.ic v(xvo_s5.m)={vdd} v(xvo_s5.mb)=0 v(xvo_s5.s)={vdd} v(xvo_s5.sb)=0
Vdd_vo_s6 vdd_vo_s6 0 {vdd}
Vclk_vo_s6 vo_c6 0 0
Vd_vo_s6 vo_d6 0 {vdd}
xvo_s6 vo_c6 vo_d6 vo_q6 vdd_vo_s6 0 vo_dff_1
.ic v(xvo_s6.m)=0 v(xvo_s6.mb)={vdd} v(xvo_s6.s)={vdd} v(xvo_s6.sb)=0
Vdd_vo_s7 vdd_vo_s7 0 {vdd}
Vclk_vo_s7 vo_c7 0 {vdd}
Vd_vo_s7 vo_d7 0 0
xvo_s7 vo_c7 vo_d7 vo_q7 vdd_vo_s7 0 vo_dff_1
.ic v(xvo_s7.m)=0 v(xvo_s7.mb)={vdd} v(xvo_s7.s)={vdd} v(xvo_s7.sb)=0
Vdd_vo_s8 vdd_vo_s8 0 {vdd}
Vclk_vo_s8 vo_c8 0 {vdd}
Vd_vo_s8 vo_d8 0 {vdd}
xvo_s8 vo_c8 vo_d8 vo_q8 vdd_vo_s8 0 vo_dff_1
.ic v(xvo_s8.m)=0 v(xvo_s8.mb)={vdd} v(xvo_s8.s)={vdd} v(xvo_s8.sb)=0

* sg13g2_dfrbpq_1 (ports Q CLK D RESET_B VDD VSS)
Vdd_kit_s1 vdd_kit_s1 0 {vdd}
Vclk_kit_s1 kit_c1 0 0
Vd_kit_s1 kit_d1 0 0
Vrb_kit_s1 kit_r1 0 {vdd}
xkit_s1 kit_q1 kit_c1 kit_d1 kit_r1 vdd_kit_s1 0 sg13g2_dfrbpq_1
.ic v(xkit_s1.net6)={vdd} v(xkit_s1.net4)=0 v(xkit_s1.net5)=0 v(xkit_s1.net2)={vdd}
Vdd_kit_s2 vdd_kit_s2 0 {vdd}
Vclk_kit_s2 kit_c2 0 0
Vd_kit_s2 kit_d2 0 {vdd}
Vrb_kit_s2 kit_r2 0 {vdd}
xkit_s2 kit_q2 kit_c2 kit_d2 kit_r2 vdd_kit_s2 0 sg13g2_dfrbpq_1
.ic v(xkit_s2.net6)=0 v(xkit_s2.net4)={vdd} v(xkit_s2.net5)=0 v(xkit_s2.net2)={vdd}
Vdd_kit_s3 vdd_kit_s3 0 {vdd}
Vclk_kit_s3 kit_c3 0 {vdd}
Vd_kit_s3 kit_d3 0 0
Vrb_kit_s3 kit_r3 0 {vdd}
xkit_s3 kit_q3 kit_c3 kit_d3 kit_r3 vdd_kit_s3 0 sg13g2_dfrbpq_1
.ic v(xkit_s3.net6)={vdd} v(xkit_s3.net4)=0 v(xkit_s3.net5)=0 v(xkit_s3.net2)={vdd}
Vdd_kit_s4 vdd_kit_s4 0 {vdd}
Vclk_kit_s4 kit_c4 0 {vdd}
Vd_kit_s4 kit_d4 0 {vdd}
Vrb_kit_s4 kit_r4 0 {vdd}
xkit_s4 kit_q4 kit_c4 kit_d4 kit_r4 vdd_kit_s4 0 sg13g2_dfrbpq_1
.ic v(xkit_s4.net6)={vdd} v(xkit_s4.net4)=0 v(xkit_s4.net5)=0 v(xkit_s4.net2)={vdd}
Vdd_kit_s5 vdd_kit_s5 0 {vdd}
Vclk_kit_s5 kit_c5 0 0
Vd_kit_s5 kit_d5 0 0
Vrb_kit_s5 kit_r5 0 {vdd}
xkit_s5 kit_q5 kit_c5 kit_d5 kit_r5 vdd_kit_s5 0 sg13g2_dfrbpq_1
.ic v(xkit_s5.net6)={vdd} v(xkit_s5.net4)=0 v(xkit_s5.net5)={vdd} v(xkit_s5.net2)=0
Vdd_kit_s6 vdd_kit_s6 0 {vdd}
Vclk_kit_s6 kit_c6 0 0
Vd_kit_s6 kit_d6 0 {vdd}
Vrb_kit_s6 kit_r6 0 {vdd}
xkit_s6 kit_q6 kit_c6 kit_d6 kit_r6 vdd_kit_s6 0 sg13g2_dfrbpq_1
.ic v(xkit_s6.net6)=0 v(xkit_s6.net4)={vdd} v(xkit_s6.net5)={vdd} v(xkit_s6.net2)=0
Vdd_kit_s7 vdd_kit_s7 0 {vdd}
Vclk_kit_s7 kit_c7 0 {vdd}
Vd_kit_s7 kit_d7 0 0
Vrb_kit_s7 kit_r7 0 {vdd}
xkit_s7 kit_q7 kit_c7 kit_d7 kit_r7 vdd_kit_s7 0 sg13g2_dfrbpq_1
.ic v(xkit_s7.net6)=0 v(xkit_s7.net4)={vdd} v(xkit_s7.net5)={vdd} v(xkit_s7.net2)=0
Vdd_kit_s8 vdd_kit_s8 0 {vdd}
Vclk_kit_s8 kit_c8 0 {vdd}
Vd_kit_s8 kit_d8 0 {vdd}
Vrb_kit_s8 kit_r8 0 {vdd}
xkit_s8 kit_q8 kit_c8 kit_d8 kit_r8 vdd_kit_s8 0 sg13g2_dfrbpq_1
.ic v(xkit_s8.net6)=0 v(xkit_s8.net4)={vdd} v(xkit_s8.net5)={vdd} v(xkit_s8.net2)=0

* at most 1 ps a step: 1000 steps over 1 ns; the nodes let go settle within it
.tran 1p 1n 0 1p

* VDD current of each state
.meas tran vo_i_s1_a find i(Vdd_vo_s1) at=1n
.meas tran vo_i_s2_a find i(Vdd_vo_s2) at=1n
.meas tran vo_i_s3_a find i(Vdd_vo_s3) at=1n
.meas tran vo_i_s4_a find i(Vdd_vo_s4) at=1n
.meas tran vo_i_s5_a find i(Vdd_vo_s5) at=1n
.meas tran vo_i_s6_a find i(Vdd_vo_s6) at=1n
.meas tran vo_i_s7_a find i(Vdd_vo_s7) at=1n
.meas tran vo_i_s8_a find i(Vdd_vo_s8) at=1n
.meas tran kit_i_s1_a find i(Vdd_kit_s1) at=1n
.meas tran kit_i_s2_a find i(Vdd_kit_s2) at=1n
.meas tran kit_i_s3_a find i(Vdd_kit_s3) at=1n
.meas tran kit_i_s4_a find i(Vdd_kit_s4) at=1n
.meas tran kit_i_s5_a find i(Vdd_kit_s5) at=1n
.meas tran kit_i_s6_a find i(Vdd_kit_s6) at=1n
.meas tran kit_i_s7_a find i(Vdd_kit_s7) at=1n
.meas tran kit_i_s8_a find i(Vdd_kit_s8) at=1n

* static power into the input pins of each state (gate leakage x pin voltage), as a Liberty counts it
.meas tran vo_pin_s1_w find par('-v(vo_c1)*i(Vclk_vo_s1)-v(vo_d1)*i(Vd_vo_s1)') at=1n
.meas tran vo_pin_s2_w find par('-v(vo_c2)*i(Vclk_vo_s2)-v(vo_d2)*i(Vd_vo_s2)') at=1n
.meas tran vo_pin_s3_w find par('-v(vo_c3)*i(Vclk_vo_s3)-v(vo_d3)*i(Vd_vo_s3)') at=1n
.meas tran vo_pin_s4_w find par('-v(vo_c4)*i(Vclk_vo_s4)-v(vo_d4)*i(Vd_vo_s4)') at=1n
.meas tran vo_pin_s5_w find par('-v(vo_c5)*i(Vclk_vo_s5)-v(vo_d5)*i(Vd_vo_s5)') at=1n
.meas tran vo_pin_s6_w find par('-v(vo_c6)*i(Vclk_vo_s6)-v(vo_d6)*i(Vd_vo_s6)') at=1n
.meas tran vo_pin_s7_w find par('-v(vo_c7)*i(Vclk_vo_s7)-v(vo_d7)*i(Vd_vo_s7)') at=1n
.meas tran vo_pin_s8_w find par('-v(vo_c8)*i(Vclk_vo_s8)-v(vo_d8)*i(Vd_vo_s8)') at=1n
.meas tran kit_pin_s1_w find par('-v(kit_c1)*i(Vclk_kit_s1)-v(kit_d1)*i(Vd_kit_s1)-v(kit_r1)*i(Vrb_kit_s1)') at=1n
.meas tran kit_pin_s2_w find par('-v(kit_c2)*i(Vclk_kit_s2)-v(kit_d2)*i(Vd_kit_s2)-v(kit_r2)*i(Vrb_kit_s2)') at=1n
.meas tran kit_pin_s3_w find par('-v(kit_c3)*i(Vclk_kit_s3)-v(kit_d3)*i(Vd_kit_s3)-v(kit_r3)*i(Vrb_kit_s3)') at=1n
.meas tran kit_pin_s4_w find par('-v(kit_c4)*i(Vclk_kit_s4)-v(kit_d4)*i(Vd_kit_s4)-v(kit_r4)*i(Vrb_kit_s4)') at=1n
.meas tran kit_pin_s5_w find par('-v(kit_c5)*i(Vclk_kit_s5)-v(kit_d5)*i(Vd_kit_s5)-v(kit_r5)*i(Vrb_kit_s5)') at=1n
.meas tran kit_pin_s6_w find par('-v(kit_c6)*i(Vclk_kit_s6)-v(kit_d6)*i(Vd_kit_s6)-v(kit_r6)*i(Vrb_kit_s6)') at=1n
.meas tran kit_pin_s7_w find par('-v(kit_c7)*i(Vclk_kit_s7)-v(kit_d7)*i(Vd_kit_s7)-v(kit_r7)*i(Vrb_kit_s7)') at=1n
.meas tran kit_pin_s8_w find par('-v(kit_c8)*i(Vclk_kit_s8)-v(kit_d8)*i(Vd_kit_s8)-v(kit_r8)*i(Vrb_kit_s8)') at=1n

* Q of each state, which kit_compare.py holds to the state
.meas tran vo_out_s1_v find v(vo_q1) at=1n
.meas tran vo_out_s2_v find v(vo_q2) at=1n
.meas tran vo_out_s3_v find v(vo_q3) at=1n
.meas tran vo_out_s4_v find v(vo_q4) at=1n
.meas tran vo_out_s5_v find v(vo_q5) at=1n
.meas tran vo_out_s6_v find v(vo_q6) at=1n
.meas tran vo_out_s7_v find v(vo_q7) at=1n
.meas tran vo_out_s8_v find v(vo_q8) at=1n
.meas tran kit_out_s1_v find v(kit_q1) at=1n
.meas tran kit_out_s2_v find v(kit_q2) at=1n
.meas tran kit_out_s3_v find v(kit_q3) at=1n
.meas tran kit_out_s4_v find v(kit_q4) at=1n
.meas tran kit_out_s5_v find v(kit_q5) at=1n
.meas tran kit_out_s6_v find v(kit_q6) at=1n
.meas tran kit_out_s7_v find v(kit_q7) at=1n
.meas tran kit_out_s8_v find v(kit_q8) at=1n

.end

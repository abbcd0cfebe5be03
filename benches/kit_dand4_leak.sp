kit_dand4_leak: leakage of vo_dand4_1 (VGND on VSS) and the kit's sg13g2_and4_1, mean of every input state (ours 32 with CLK, the kit's 16 of its Liberty); VDD current, input pins' static power and output of each state
.include kit_dand4.header.spice
.include kit_dand4.cells.spice
.include kit_dand4.kitcell.spice

* states
* One copy of each cell for each state, alone on its own supply, with its high inputs on a source
* of its own and its low inputs on 0. Ours: CLK A B C D = 00000 to 11111 (s1 to s32), so s1 to s16
* precharge and s17 to s32 evaluate. The kit's: A B C D = 0000 to 1111 (s1 to s16), the order of
* its Liberty. Where CLK is high and an input low (s17 to s31), the dynamic node is held high by
* the keeper alone, and a .ic on Y = 0 picks that state for the operating point and lets go at
* time 0.

* vo_dand4_1 (ports CLK A B C D Y VGND VDD VSS)
Vdd_vo_s1 vdd_vo_s1 0 {vdd}
Vhi_vo_s1 vo_h1 0 {vdd}
xvo_s1 0 0 0 0 0 vo_y1 0 vdd_vo_s1 0 vo_dand4_1
Vdd_vo_s2 vdd_vo_s2 0 {vdd}
Vhi_vo_s2 vo_h2 0 {vdd}
xvo_s2 0 0 0 0 vo_h2 vo_y2 0 vdd_vo_s2 0 vo_dand4_1
Vdd_vo_s3 vdd_vo_s3 0 {vdd}
Vhi_vo_s3 vo_h3 0 {vdd}
xvo_s3 0 0 0 vo_h3 0 vo_y3 0 vdd_vo_s3 0 vo_dand4_1
Vdd_vo_s4 vdd_vo_s4 0 {vdd}
Vhi_vo_s4 vo_h4 0 {vdd}
xvo_s4 0 0 0 vo_h4 vo_h4 vo_y4 0 vdd_vo_s4 0 vo_dand4_1
Vdd_vo_s5 vdd_vo_s5 0 {vdd}
Vhi_vo_s5 vo_h5 0 {vdd}
xvo_s5 0 0 vo_h5 0 0 vo_y5 0 vdd_vo_s5 0 vo_dand4_1
Vdd_vo_s6 vdd_vo_s6 0 {vdd}
Vhi_vo_s6 vo_h6 0 {vdd}
xvo_s6 0 0 vo_h6 0 vo_h6 vo_y6 0 vdd_vo_s6 0 vo_dand4_1
Vdd_vo_s7 vdd_vo_s7 0 {vdd}
Vhi_vo_s7 vo_h7 0 {vdd}
xvo_s7 0 0 vo_h7 vo_h7 0 vo_y7 0 vdd_vo_s7 0 vo_dand4_1
Vdd_vo_s8 vdd_vo_s8 0 {vdd}
Vhi_vo_s8 vo_h8 0 {vdd}
xvo_s8 0 0 vo_h8 vo_h8 vo_h8 vo_y8 0 vdd_vo_s8 0 vo_dand4_1
Vdd_vo_s9 vdd_vo_s9 0 {vdd}
Vhi_vo_s9 vo_h9 0 {vdd}
xvo_s9 0 vo_h9 0 0 0 vo_y9 0 vdd_vo_s9 0 vo_dand4_1
Vdd_vo_s10 vdd_vo_s10 0 {vdd}
Vhi_vo_s10 vo_h10 0 {vdd}
xvo_s10 0 vo_h10 0 0 vo_h10 vo_y10 0 vdd_vo_s10 0 vo_dand4_1
Vdd_vo_s11 vdd_vo_s11 0 {vdd}
Vhi_vo_s11 vo_h11 0 {vdd}
xvo_s11 0 vo_h11 0 vo_h11 0 vo_y11 0 vdd_vo_s11 0 vo_dand4_1
Vdd_vo_s12 vdd_vo_s12 0 {vdd}
Vhi_vo_s12 vo_h12 0 {vdd}
xvo_s12 0 vo_h12 0 vo_h12 vo_h12 vo_y12 0 vdd_vo_s12 0 vo_dand4_1
Vdd_vo_s13 vdd_vo_s13 0 {vdd}
Vhi_vo_s13 vo_h13 0 {vdd}
xvo_s13 0 vo_h13 vo_h13 0 0 vo_y13 0 vdd_vo_s13 0 vo_dand4_1
Vdd_vo_s14 vdd_vo_s14 0 {vdd}
Vhi_vo_s14 vo_h14 0 {vdd}
xvo_s14 0 vo_h14 vo_h14 0 vo_h14 vo_y14 0 vdd_vo_s14 0 vo_dand4_1
Vdd_vo_s15 vdd_vo_s15 0 {vdd}
Vhi_vo_s15 vo_h15 0 {vdd}
xvo_s15 0 vo_h15 vo_h15 vo_h15 0 vo_y15 0 vdd_vo_s15 0 vo_dand4_1
Vdd_vo_s16 vdd_vo_s16 0 {vdd}
Vhi_vo_s16 vo_h16 0 {vdd}
xvo_s16 0 vo_h16 vo_h16 vo_h16 vo_h16 vo_y16 0 vdd_vo_s16 0 vo_dand4_1
Vdd_vo_s17 vdd_vo_s17 0 {vdd}
Vhi_vo_s17 vo_h17 0 {vdd}
xvo_s17 vo_h17 0 0 0 0 vo_y17 0 vdd_vo_s17 0 vo_dand4_1
.ic v(vo_y17)=0
Vdd_vo_s18 vdd_vo_s18 0 {vdd}
Vhi_vo_s18 vo_h18 0 {vdd}
xvo_s18 vo_h18 0 0 0 vo_h18 vo_y18 0 vdd_vo_s18 0 vo_dand4_1
.ic v(vo_y18)=0
Vdd_vo_s19 vdd_vo_s19 0 {vdd}
Vhi_vo_s19 vo_h19 0 {vdd}
xvo_s19 vo_h19 0 0 vo_h19 0 vo_y19 0 vdd_vo_s19 0 vo_dand4_1
.ic v(vo_y19)=0
Vdd_vo_s20 vdd_vo_s20 0 {vdd}
Vhi_vo_s20 vo_h20 0 {vdd}
xvo_s20 vo_h20 0 0 vo_h20 vo_h20 vo_y20 0 vdd_vo_s20 0 vo_dand4_1
.ic v(vo_y20)=0
Vdd_vo_s21 vdd_vo_s21 0 {vdd}
Vhi_vo_s21 vo_h21 0 {vdd}
xvo_s21 vo_h21 0 vo_h21 0 0 vo_y21 0 vdd_vo_s21 0 vo_dand4_1
.ic v(vo_y21)=0
Vdd_vo_s22 vdd_vo_s22 0 {vdd}
Vhi_vo_s22 vo_h22 0 {vdd}
xvo_s22 vo_h22 0 vo_h22 0 vo_h22 vo_y22 0 vdd_vo_s22 0 vo_dand4_1
.ic v(vo_y22)=0
Vdd_vo_s23 vdd_vo_s23 0 {vdd}
Vhi_vo_s23 vo_h23 0 {vdd}
xvo_s23 vo_h23 0 vo_h23 vo_h23 0 vo_y23 0 vdd_vo_s23 0 vo_dand4_1
.ic v(vo_y23)=0
Vdd_vo_s24 vdd_vo_s24 0 {vdd}
Vhi_vo_s24 vo_h24 0 {vdd}
xvo_s24 vo_h24 0 vo_h24 vo_h24 vo_h24 vo_y24 0 vdd_vo_s24 0 vo_dand4_1
.ic v(vo_y24)=0
Vdd_vo_s25 vdd_vo_s25 0 {vdd}
Vhi_vo_s25 vo_h25 0 {vdd}
xvo_s25 vo_h25 vo_h25 0 0 0 vo_y25 0 vdd_vo_s25 0 vo_dand4_1
.ic v(vo_y25)=0
Vdd_vo_s26 vdd_vo_s26 0 {vdd}
Vhi_vo_s26 vo_h26 0 {vdd}
xvo_s26 vo_h26 vo_h26 0 0 vo_h26 vo_y26 0 vdd_vo_s26 0 vo_dand4_1
.ic v(vo_y26)=0
Vdd_vo_s27 vdd_vo_s27 0 {vdd}
Vhi_vo_s27 vo_h27 0 {vdd}
xvo_s27 vo_h27 vo_h27 0 vo_h27 0 vo_y27 0 vdd_vo_s27 0 vo_dand4_1
.ic v(vo_y27)=0
Vdd_vo_s28 vdd_vo_s28 0 {vdd}
Vhi_vo_s28 vo_h28 0 {vdd}
xvo_s28 vo_h28 vo_h28 0 vo_h28 vo_h28 vo_y28 0 vdd_vo_s28 0 vo_dand4_1
.ic v(vo_y28)=0
Vdd_vo_s29 vdd_vo_s29 0 {vdd}
Vhi_vo_s29 vo_h29 0 {vdd}
xvo_s29 vo_h29 vo_h29 vo_h29 0 0 vo_y29 0 vdd_vo_s29 0 vo_dand4_1
.ic v(vo_y29)=0
Vdd_vo_s30 vdd_vo_s30 0 {vdd}
Vhi_vo_s30 vo_h30 0 {vdd}
xvo_s30 vo_h30 vo_h30 vo_h30 0 vo_h30 vo_y30 0 vdd_vo_s30 0 vo_dand4_1
.ic v(vo_y30)=0
Vdd_vo_s31 vdd_vo_s31 0 {vdd}
Vhi_vo_s31 vo_h31 0 {vdd}
xvo_s31 vo_h31 vo_h31 vo_h31 vo_h31 0 vo_y31 0 vdd_vo_s31 0 vo_dand4_1
.ic v(vo_y31)=0
Vdd_vo_s32 vdd_vo_s32 0 {vdd}
Vhi_vo_s32 vo_h32 0 {vdd}
xvo_s32 vo_h32 vo_h32 vo_h32 vo_h32 vo_h32 vo_y32 0 vdd_vo_s32 0 vo_dand4_1

* sg13g2_and4_1 (ports X A B C D VDD VSS)
Vdd_kit_s1 vdd_kit_s1 0 {vdd}
Vhi_kit_s1 kit_h1 0 {vdd}
xkit_s1 kit_x1 0 0 0 0 vdd_kit_s1 0 sg13g2_and4_1
Vdd_kit_s2 vdd_kit_s2 0 {vdd}
Vhi_kit_s2 kit_h2 0 {vdd}
xkit_s2 kit_x2 0 0 0 kit_h2 vdd_kit_s2 0 sg13g2_and4_1
Vdd_kit_s3 vdd_kit_s3 0 {vdd}
Vhi_kit_s3 kit_h3 0 {vdd}
xkit_s3 kit_x3 0 0 kit_h3 0 vdd_kit_s3 0 sg13g2_and4_1
Vdd_kit_s4 vdd_kit_s4 0 {vdd}
Vhi_kit_s4 kit_h4 0 {vdd}
xkit_s4 kit_x4 0 0 kit_h4 kit_h4 vdd_kit_s4 0 sg13g2_and4_1
Vdd_kit_s5 vdd_kit_s5 0 {vdd}
Vhi_kit_s5 kit_h5 0 {vdd}
xkit_s5 kit_x5 0 kit_h5 0 0 vdd_kit_s5 0 sg13g2_and4_1
Vdd_kit_s6 vdd_kit_s6 0 {vdd}
Vhi_kit_s6 kit_h6 0 {vdd}
xkit_s6 kit_x6 0 kit_h6 0 kit_h6 vdd_kit_s6 0 sg13g2_and4_1
Vdd_kit_s7 vdd_kit_s7 0 {vdd}
Vhi_kit_s7 kit_h7 0 {vdd}
xkit_s7 kit_x7 0 kit_h7 kit_h7 0 vdd_kit_s7 0 sg13g2_and4_1
Vdd_kit_s8 vdd_kit_s8 0 {vdd}
Vhi_kit_s8 kit_h8 0 {vdd}
xkit_s8 kit_x8 0 kit_h8 kit_h8 kit_h8 vdd_kit_s8 0 sg13g2_and4_1
Vdd_kit_s9 vdd_kit_s9 0 {vdd}
Vhi_kit_s9 kit_h9 0 {vdd}
xkit_s9 kit_x9 kit_h9 0 0 0 vdd_kit_s9 0 sg13g2_and4_1
Vdd_kit_s10 vdd_kit_s10 0 {vdd}
Vhi_kit_s10 kit_h10 0 {vdd}
xkit_s10 kit_x10 kit_h10 0 0 kit_h10 vdd_kit_s10 0 sg13g2_and4_1
Vdd_kit_s11 vdd_kit_s11 0 {vdd}
Vhi_kit_s11 kit_h11 0 {vdd}
xkit_s11 kit_x11 kit_h11 0 kit_h11 0 vdd_kit_s11 0 sg13g2_and4_1
Vdd_kit_s12 vdd_kit_s12 0 {vdd}
Vhi_kit_s12 kit_h12 0 {vdd}
xkit_s12 kit_x12 kit_h12 0 kit_h12 kit_h12 vdd_kit_s12 0 sg13g2_and4_1
Vdd_kit_s13 vdd_kit_s13 0 {vdd}
Vhi_kit_s13 kit_h13 0 {vdd}
xkit_s13 kit_x13 kit_h13 kit_h13 0 0 vdd_kit_s13 0 sg13g2_and4_1
Vdd_kit_s14 vdd_kit_s14 0 {vdd}
Vhi_kit_s14 kit_h14 0 {vdd}
xkit_s14 kit_x14 kit_h14 kit_h14 0 kit_h14 vdd_kit_s14 0 sg13g2_and4_1
Vdd_kit_s15 vdd_kit_s15 0 {vdd}
Vhi_kit_s15 kit_h15 0 {vdd}
xkit_s15 kit_x15 kit_h15 kit_h15 kit_h15 0 vdd_kit_s15 0 sg13g2_and4_1
Vdd_kit_s16 vdd_kit_s16 0 {vdd}
Vhi_kit_s16 kit_h16 0 {vdd}
xkit_s16 kit_x16 kit_h16 kit_h16 kit_h16 kit_h16 vdd_kit_s16 0 sg13g2_and4_1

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
.meas tran vo_i_s9_a find i(Vdd_vo_s9) at=1n
.meas tran vo_i_s10_a find i(Vdd_vo_s10) at=1n
.meas tran vo_i_s11_a find i(Vdd_vo_s11) at=1n
.meas tran vo_i_s12_a find i(Vdd_vo_s12) at=1n
.meas tran vo_i_s13_a find i(Vdd_vo_s13) at=1n
.meas tran vo_i_s14_a find i(Vdd_vo_s14) at=1n
.meas tran vo_i_s15_a find i(Vdd_vo_s15) at=1n
.meas tran vo_i_s16_a find i(Vdd_vo_s16) at=1n
.meas tran vo_i_s17_a find i(Vdd_vo_s17) at=1n
.meas tran vo_i_s18_a find i(Vdd_vo_s18) at=1n
.meas tran vo_i_s19_a find i(Vdd_vo_s19) at=1n
.meas tran vo_i_s20_a find i(Vdd_vo_s20) at=1n
.meas tran vo_i_s21_a find i(Vdd_vo_s21) at=1n
.meas tran vo_i_s22_a find i(Vdd_vo_s22) at=1n
.meas tran vo_i_s23_a find i(Vdd_vo_s23) at=1n
.meas tran vo_i_s24_a find i(Vdd_vo_s24) at=1n
.meas tran vo_i_s25_a find i(Vdd_vo_s25) at=1n
.meas tran vo_i_s26_a find i(Vdd_vo_s26) at=1n
.meas tran vo_i_s27_a find i(Vdd_vo_s27) at=1n
.meas tran vo_i_s28_a find i(Vdd_vo_s28) at=1n
.meas tran vo_i_s29_a find i(Vdd_vo_s29) at=1n
.meas tran vo_i_s30_a find i(Vdd_vo_s30) at=1n
.meas tran vo_i_s31_a find i(Vdd_vo_s31) at=1n
.meas tran vo_i_s32_a find i(Vdd_vo_s32) at=1n
.meas tran kit_i_s1_a find i(Vdd_kit_s1) at=1n
.meas tran kit_i_s2_a find i(Vdd_kit_s2) at=1n
.meas tran kit_i_s3_a find i(Vdd_kit_s3) at=1n
.meas tran kit_i_s4_a find i(Vdd_kit_s4) at=1n
.meas tran kit_i_s5_a find i(Vdd_kit_s5) at=1n
.meas tran kit_i_s6_a find i(Vdd_kit_s6) at=1n
.meas tran kit_i_s7_a find i(Vdd_kit_s7) at=1n
.meas tran kit_i_s8_a find i(Vdd_kit_s8) at=1n
.meas tran kit_i_s9_a find i(Vdd_kit_s9) at=1n
.meas tran kit_i_s10_a find i(Vdd_kit_s10) at=1n
.meas tran kit_i_s11_a find i(Vdd_kit_s11) at=1n
.meas tran kit_i_s12_a find i(Vdd_kit_s12) at=1n
.meas tran kit_i_s13_a find i(Vdd_kit_s13) at=1n
.meas tran kit_i_s14_a find i(Vdd_kit_s14) at=1n
.meas tran kit_i_s15_a find i(Vdd_kit_s15) at=1n
.meas tran kit_i_s16_a find i(Vdd_kit_s16) at=1n

* static power into the high input pins of each state (gate leakage x pin voltage), as a Liberty counts it
.meas tran vo_pin_s1_w find par('-v(vo_h1)*i(Vhi_vo_s1)') at=1n
.meas tran vo_pin_s2_w find par('-v(vo_h2)*i(Vhi_vo_s2)') at=1n
.meas tran vo_pin_s3_w find par('-v(vo_h3)*i(Vhi_vo_s3)') at=1n
.meas tran vo_pin_s4_w find par('-v(vo_h4)*i(Vhi_vo_s4)') at=1n
.meas tran vo_pin_s5_w find par('-v(vo_h5)*i(Vhi_vo_s5)') at=1n
.meas tran vo_pin_s6_w find par('-v(vo_h6)*i(Vhi_vo_s6)') at=1n
.meas tran vo_pin_s7_w find par('-v(vo_h7)*i(Vhi_vo_s7)') at=1n
.meas tran vo_pin_s8_w find par('-v(vo_h8)*i(Vhi_vo_s8)') at=1n
.meas tran vo_pin_s9_w find par('-v(vo_h9)*i(Vhi_vo_s9)') at=1n
.meas tran vo_pin_s10_w find par('-v(vo_h10)*i(Vhi_vo_s10)') at=1n
.meas tran vo_pin_s11_w find par('-v(vo_h11)*i(Vhi_vo_s11)') at=1n
.meas tran vo_pin_s12_w find par('-v(vo_h12)*i(Vhi_vo_s12)') at=1n
.meas tran vo_pin_s13_w find par('-v(vo_h13)*i(Vhi_vo_s13)') at=1n
.meas tran vo_pin_s14_w find par('-v(vo_h14)*i(Vhi_vo_s14)') at=1n
.meas tran vo_pin_s15_w find par('-v(vo_h15)*i(Vhi_vo_s15)') at=1n
.meas tran vo_pin_s16_w find par('-v(vo_h16)*i(Vhi_vo_s16)') at=1n
.meas tran vo_pin_s17_w find par('-v(vo_h17)*i(Vhi_vo_s17)') at=1n
.meas tran vo_pin_s18_w find par('-v(vo_h18)*i(Vhi_vo_s18)') at=1n
.meas tran vo_pin_s19_w find par('-v(vo_h19)*i(Vhi_vo_s19)') at=1n
.meas tran vo_pin_s20_w find par('-v(vo_h20)*i(Vhi_vo_s20)') at=1n
.meas tran vo_pin_s21_w find par('-v(vo_h21)*i(Vhi_vo_s21)') at=1n
.meas tran vo_pin_s22_w find par('-v(vo_h22)*i(Vhi_vo_s22)') at=1n
.meas tran vo_pin_s23_w find par('-v(vo_h23)*i(Vhi_vo_s23)') at=1n
.meas tran vo_pin_s24_w find par('-v(vo_h24)*i(Vhi_vo_s24)') at=1n
.meas tran vo_pin_s25_w find par('-v(vo_h25)*i(Vhi_vo_s25)') at=1n
.meas tran vo_pin_s26_w find par('-v(vo_h26)*i(Vhi_vo_s26)') at=1n
.meas tran vo_pin_s27_w find par('-v(vo_h27)*i(Vhi_vo_s27)') at=1n
.meas tran vo_pin_s28_w find par('-v(vo_h28)*i(Vhi_vo_s28)') at=1n
.meas tran vo_pin_s29_w find par('-v(vo_h29)*i(Vhi_vo_s29)') at=1n
.meas tran vo_pin_s30_w find par('-v(vo_h30)*i(Vhi_vo_s30)') at=1n
.meas tran vo_pin_s31_w find par('-v(vo_h31)*i(Vhi_vo_s31)') at=1n
.meas tran vo_pin_s32_w find par('-v(vo_h32)*i(Vhi_vo_s32)') at=1n
.meas tran kit_pin_s1_w find par('-v(kit_h1)*i(Vhi_kit_s1)') at=1n
.meas tran kit_pin_s2_w find par('-v(kit_h2)*i(Vhi_kit_s2)') at=1n
.meas tran kit_pin_s3_w find par('-v(kit_h3)*i(Vhi_kit_s3)') at=1n
.meas tran kit_pin_s4_w find par('-v(kit_h4)*i(Vhi_kit_s4)') at=1n
.meas tran kit_pin_s5_w find par('-v(kit_h5)*i(Vhi_kit_s5)') at=1n
.meas tran kit_pin_s6_w find par('-v(kit_h6)*i(Vhi_kit_s6)') at=1n
.meas tran kit_pin_s7_w find par('-v(kit_h7)*i(Vhi_kit_s7)') at=1n
.meas tran kit_pin_s8_w find par('-v(kit_h8)*i(Vhi_kit_s8)') at=1n
.meas tran kit_pin_s9_w find par('-v(kit_h9)*i(Vhi_kit_s9)') at=1n
.meas tran kit_pin_s10_w find par('-v(kit_h10)*i(Vhi_kit_s10)') at=1n
.meas tran kit_pin_s11_w find par('-v(kit_h11)*i(Vhi_kit_s11)') at=1n
.meas tran kit_pin_s12_w find par('-v(kit_h12)*i(Vhi_kit_s12)') at=1n
.meas tran kit_pin_s13_w find par('-v(kit_h13)*i(Vhi_kit_s13)') at=1n
.meas tran kit_pin_s14_w find par('-v(kit_h14)*i(Vhi_kit_s14)') at=1n
.meas tran kit_pin_s15_w find par('-v(kit_h15)*i(Vhi_kit_s15)') at=1n
.meas tran kit_pin_s16_w find par('-v(kit_h16)*i(Vhi_kit_s16)') at=1n

* output of each state, which kit_compare.py holds to the state
.meas tran vo_out_s1_v find v(vo_y1) at=1n
.meas tran vo_out_s2_v find v(vo_y2) at=1n
.meas tran vo_out_s3_v find v(vo_y3) at=1n
.meas tran vo_out_s4_v find v(vo_y4) at=1n
.meas tran vo_out_s5_v find v(vo_y5) at=1n
.meas tran vo_out_s6_v find v(vo_y6) at=1n
.meas tran vo_out_s7_v find v(vo_y7) at=1n
.meas tran vo_out_s8_v find v(vo_y8) at=1n
.meas tran vo_out_s9_v find v(vo_y9) at=1n
.meas tran vo_out_s10_v find v(vo_y10) at=1n
.meas tran vo_out_s11_v find v(vo_y11) at=1n
.meas tran vo_out_s12_v find v(vo_y12) at=1n
.meas tran vo_out_s13_v find v(vo_y13) at=1n
.meas tran vo_out_s14_v find v(vo_y14) at=1n
.meas tran vo_out_s15_v find v(vo_y15) at=1n
.meas tran vo_out_s16_v find v(vo_y16) at=1n
.meas tran vo_out_s17_v find v(vo_y17) at=1n
.meas tran vo_out_s18_v find v(vo_y18) at=1n
.meas tran vo_out_s19_v find v(vo_y19) at=1n
.meas tran vo_out_s20_v find v(vo_y20) at=1n
.meas tran vo_out_s21_v find v(vo_y21) at=1n
.meas tran vo_out_s22_v find v(vo_y22) at=1n
.meas tran vo_out_s23_v find v(vo_y23) at=1n
.meas tran vo_out_s24_v find v(vo_y24) at=1n
.meas tran vo_out_s25_v find v(vo_y25) at=1n
.meas tran vo_out_s26_v find v(vo_y26) at=1n
.meas tran vo_out_s27_v find v(vo_y27) at=1n
.meas tran vo_out_s28_v find v(vo_y28) at=1n
.meas tran vo_out_s29_v find v(vo_y29) at=1n
.meas tran vo_out_s30_v find v(vo_y30) at=1n
.meas tran vo_out_s31_v find v(vo_y31) at=1n
.meas tran vo_out_s32_v find v(vo_y32) at=1n
.meas tran kit_out_s1_v find v(kit_x1) at=1n
.meas tran kit_out_s2_v find v(kit_x2) at=1n
.meas tran kit_out_s3_v find v(kit_x3) at=1n
.meas tran kit_out_s4_v find v(kit_x4) at=1n
.meas tran kit_out_s5_v find v(kit_x5) at=1n
.meas tran kit_out_s6_v find v(kit_x6) at=1n
.meas tran kit_out_s7_v find v(kit_x7) at=1n
.meas tran kit_out_s8_v find v(kit_x8) at=1n
.meas tran kit_out_s9_v find v(kit_x9) at=1n
.meas tran kit_out_s10_v find v(kit_x10) at=1n
.meas tran kit_out_s11_v find v(kit_x11) at=1n
.meas tran kit_out_s12_v find v(kit_x12) at=1n
.meas tran kit_out_s13_v find v(kit_x13) at=1n
.meas tran kit_out_s14_v find v(kit_x14) at=1n
.meas tran kit_out_s15_v find v(kit_x15) at=1n
.meas tran kit_out_s16_v find v(kit_x16) at=1n

.end

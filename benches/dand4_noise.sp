dand4_noise: largest Y of vo_dand4_1 in an evaluate where A, B and C rise and D stays low after an evaluate that discharged the stack (charge sharing), and in a 1 us evaluate with every input low (keeper); VGND at VSS
.param vdd=1.2
.param tedge=50p
.param tpre=1n
.param teval=2n
.param thold=1u
.param tlate=500n
.param cload=1f

Vdd vdd 0 {vdd}

* precharge, evaluate, precharge, long evaluate, precharge
.param tfall1={tpre+tedge+teval}
.param trise2={2*tpre+2*tedge+teval}
.param tfall2={trise2+tedge+thold}
Vclk clk 0 PWL(0 0 {tpre} 0 {tpre+tedge} {vdd} {tfall1} {vdd} {tfall1+tedge} 0
+ {trise2} 0 {trise2+tedge} {vdd} {tfall2} {vdd} {tfall2+tedge} 0)

* every input high for the first evaluate, falling with CLK, the earliest that the inputs may change
Vall all 0 PWL(0 0 {tpre/2} 0 {tpre/2+tedge} {vdd} {tfall1} {vdd} {tfall1+tedge} 0)

* A, B and C rise halfway through the long evaluate: at ss, 125 C a rise 100 ps after CLK's gave
* the smaller Y (0.55% of vdd against 0.75% for any rise from 100 ns to 900 ns)
.param tabc={trise2+tedge+tlate}
Vabc abc 0 PWL(0 0 {tpre/2} 0 {tpre/2+tedge} {vdd} {tfall1} {vdd} {tfall1+tedge} 0
+ {tabc} 0 {tabc+tedge} {vdd})

xshare clk abc abc abc all y_share 0 vdd 0 vo_dand4_1
Cshare y_share 0 {cload}
xhold clk all all all all y_hold 0 vdd 0 vo_dand4_1
Chold y_hold 0 {cload}

.csparam tfall1={tfall1}
.csparam trise2={trise2}
.csparam tfall2={tfall2}

* maximum step 5 ps
.tran 1p {tfall2+tedge+tpre} 0 5p

.control
set num_threads=1
run

* both instances fired in the first evaluate
meas tran share_fired_v find v(y_share) at=$&tfall1
meas tran hold_fired_v find v(y_hold) at=$&tfall1

* the long evaluate, from CLK's rise to its fall
meas tran share_max_v max v(y_share) from=$&trise2 to=$&tfall2
meas tran hold_max_v max v(y_hold) from=$&trise2 to=$&tfall2
meas tran vdd_v find v(vdd) at=$&tfall2

print vdd_v share_fired_v hold_fired_v share_max_v hold_max_v > dand4_noise.txt
.endc

.end

retention_tm: vo_dfftm_1 storing 0 and 1, active, park 1 ms, sleep 1 ms, park 1 ms, active, then Q read with no clock edge; D at the complement from the writing edge on
.param vdd=1.2
.param tedge=50p
.param tclk=2n
.param tflip=6n
.param tpark=10n
.param tleg=1m
.param tsettle=20n
.param tread=100n

Vdd vdd 0 {vdd}

* one writing edge, then CLK low from park to park
Vclk clk 0 PWL(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0)

* active, park, sleep, park, active
Vsleep sleep 0 PWL(0 {vdd} {tpark+tleg} {vdd} {tpark+tleg+tedge} 0 {tpark+2*tleg} 0 {tpark+2*tleg+tedge} {vdd})
Vpark park 0 PWL(0 {vdd} {tpark} {vdd} {tpark+tedge} 0 {tpark+3*tleg} 0 {tpark+3*tleg+tedge} {vdd})

* the two instances share only ideal sources, so one run holds both stored values
Vd0 d0 0 PWL(0 0 {tflip} 0 {tflip+tedge} {vdd})
Vd1 d1 0 PWL(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
x0 clk d0 sleep park q0 vgnd0 vdd 0 vo_dfftm_1
x1 clk d1 sleep park q1 vgnd1 vdd 0 vo_dfftm_1

.csparam tpark={tpark}
.csparam tleg={tleg}
.csparam tsettle={tsettle}
.csparam tread={tread}

* at 1 us steps the trapezoidal rule rings on VGND, by about 0.5 mV in park and 0.4 mV in sleep;
* gear does not
.options method=gear

* maximum step 1 us, at least 3000 steps
.tran 1n {tpark+3*tleg+tread} 0 1u

.control
set num_threads=1
run
let tsleep = tpark + tleg
let tpark2 = tpark + 2*tleg
let tactive = tpark + 3*tleg
let tend = tactive + tread
let park1_from = tpark + tsettle
let park2_from = tpark2 + tsettle
let vgnd0_abs = abs(v(vgnd0))
let vgnd1_abs = abs(v(vgnd1))

* end of each leg
meas tran vgnd0_park1_v find v(vgnd0) at=$&tsleep
meas tran vgnd0_sleep_v find v(vgnd0) at=$&tpark2
meas tran vgnd0_park2_v find v(vgnd0) at=$&tactive
meas tran vgnd1_park1_v find v(vgnd1) at=$&tsleep
meas tran vgnd1_sleep_v find v(vgnd1) at=$&tpark2
meas tran vgnd1_park2_v find v(vgnd1) at=$&tactive

* park legs after their first 20 ns
meas tran vgnd0_park1_max_v max vgnd0_abs from=$&park1_from to=$&tsleep
meas tran vgnd0_park2_max_v max vgnd0_abs from=$&park2_from to=$&tactive
meas tran vgnd1_park1_max_v max vgnd1_abs from=$&park1_from to=$&tsleep
meas tran vgnd1_park2_max_v max vgnd1_abs from=$&park2_from to=$&tactive

* written before park, and read back
meas tran q0_written_v find v(q0) at=$&tpark
meas tran q1_written_v find v(q1) at=$&tpark
meas tran q0_v find v(q0) at=$&tend
meas tran q1_v find v(q1) at=$&tend
meas tran vdd_v find v(vdd) at=$&tend

print vdd_v q0_written_v q1_written_v q0_v q1_v vgnd0_sleep_v vgnd1_sleep_v vgnd0_park1_max_v vgnd0_park2_max_v vgnd1_park1_max_v vgnd1_park2_max_v > retention_tm.txt
.endc

.end

retention_tm_droop: vo_dfftm_1 storing 0 and 1 through active, park 1 ms, sleep 1 ms, park 1 ms, active, vdd ramped to 80% over the first 10 us of the sleep leg and back over its last 10 us; Q read with no clock edge
.param vdd=1.2
.param droop=0.8
.param tramp=10u
.param tedge=50p
.param tclk=2n
.param tflip=6n
.param tpark=10n
.param tleg=1m
.param tread=100n

Vdd vdd 0 PWL(0 {vdd} {tpark+tleg} {vdd} {tpark+tleg+tramp} {droop*vdd} {tpark+2*tleg-tramp} {droop*vdd} {tpark+2*tleg} {vdd})

* one writing edge, then CLK low from park to park
Vclk clk 0 PWL(0 0 {tclk} 0 {tclk+tedge} {vdd} {2*tclk} {vdd} {2*tclk+tedge} 0)

* active, park, sleep, park, active
Vsleep sleep 0 PWL(0 {vdd} {tpark+tleg} {vdd} {tpark+tleg+tedge} 0 {tpark+2*tleg} 0 {tpark+2*tleg+tedge} {vdd})
Vpark park 0 PWL(0 {vdd} {tpark} {vdd} {tpark+tedge} 0 {tpark+3*tleg} 0 {tpark+3*tleg+tedge} {vdd})

* D follows the drooping supply, as a driver on the same VDD would; its edge is a PWL source's,
* whose corners are time points (with the edge inside the B source's expression a step crossed it,
* and the slave flipped before park in 10 of 30 mismatch samples)
Vd0_level d0_level 0 PWL(0 0 {tflip} 0 {tflip+tedge} 1)
Vd1_level d1_level 0 PWL(0 1 {tflip} 1 {tflip+tedge} 0)
Bd0 d0 0 V = v(vdd) * v(d0_level)
Bd1 d1 0 V = v(vdd) * v(d1_level)
x0 clk d0 sleep park q0 vgnd0 vdd 0 vo_dfftm_1
x1 clk d1 sleep park q1 vgnd1 vdd 0 vo_dfftm_1

.csparam tpark={tpark}
.csparam tleg={tleg}
.csparam tread={tread}
.csparam tramp={tramp}

* at 1 us steps the trapezoidal rule rings on VGND, by about 0.5 mV in park and 0.4 mV in sleep;
* gear does not
.options method=gear

* maximum step 1 us, at least 3000 steps
.tran 1n {tpark+3*tleg+tread} 0 1u

.control
set num_threads=1
run
let tmiddle = tpark + 1.5*tleg
let tfloor = tpark + 2*tleg - tramp
let tend = tpark + 3*tleg + tread

* sleep leg, before vdd ramps back
meas tran vdd_sleep_v find v(vdd) at=$&tmiddle
meas tran vgnd0_droop_v find v(vgnd0) at=$&tfloor
meas tran vgnd1_droop_v find v(vgnd1) at=$&tfloor

* written before park, and read back
meas tran q0_written_v find v(q0) at=$&tpark
meas tran q1_written_v find v(q1) at=$&tpark
meas tran q0_v find v(q0) at=$&tend
meas tran q1_v find v(q1) at=$&tend
meas tran vdd_v find v(vdd) at=$&tend

print vdd_v vdd_sleep_v q0_written_v q1_written_v q0_v q1_v > retention_tm_droop.txt
.endc

.end

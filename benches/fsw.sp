fsw: VGND of vo_fsw_8 alone between VGND and VSS, active (100 uA) and retention sleep (10 nA); figures vgnd_active_pct, vgnd_sleep_pct
* both figures are DC levels: in sleep VGND charges through the Parker's subthreshold conductance
* for microseconds, so .op gives the settled level that a transient would need a long window for

.param vdd=1.2
.param iactive=100u
.param isleep=10n

Vdd vdd 0 {vdd}

* active: footer and Parker gates both high
Vsleep_a sleep_a 0 {vdd}
Vpark_a park_a 0 {vdd}
Iload_a 0 vgnd_a {iactive}
xact sleep_a park_a vgnd_a vdd 0 vo_fsw_8

* retention sleep: footer and Parker gates both low
Vsleep_s sleep_s 0 0
Vpark_s park_s 0 0
Iload_s 0 vgnd_s {isleep}
xslp sleep_s park_s vgnd_s vdd 0 vo_fsw_8

.control
set num_threads=1
op
let vgnd_active_v = v(vgnd_a)
let vgnd_sleep_v = v(vgnd_s)
let vdd_v = v(vdd)
print vgnd_active_v vgnd_sleep_v vdd_v > fsw_vgnd.txt
.endc

.end

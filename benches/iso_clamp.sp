iso_clamp: VDD current of vo_iso_1 in sleep (SLEEP = 0) with A at 0 and at 60% of vdd, levels for benches/iso_clamp.py
* 60% of vdd is the highest VGND in retention sleep that retention_tm_sleep allows, so a gated 0 at A
* can sit anywhere between 0 and that level. A is driven by a source of gain vdd, so that the sweep
* runs in fractions of vdd at every corner.

.param vdd=1.2

Vdd vdd 0 {vdd}
Vidd vdd vdd_iso 0
Vsleep sleep 0 0
Vfraction fraction 0 0
Ea a 0 fraction 0 {vdd}
xiso a sleep x vdd_iso 0 vo_iso_1

.control
set num_threads=1
dc Vfraction 0 0.7 0.01
meas dc idd_a0_a find i(Vidd) at=0
meas dc idd_a60_a find i(Vidd) at=0.6
meas dc a_a60_v find v(a) at=0.6
meas dc x_a60_v find v(x) at=0.6
meas dc vdd_v find v(vdd) at=0
print idd_a0_a idd_a60_a a_a60_v x_a60_v vdd_v > iso_clamp.txt
.endc

.end

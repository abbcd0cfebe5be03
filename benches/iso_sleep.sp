iso_sleep: VDD current of an always-on vo_inv_2 on VSS whose input sits at a gated output's sleep level (VGND, 0.23 to 0.40 V) and at 0 V; figures rx_leak_off_na, rx_leak_vtp_lo_na, rx_leak_vtp_na, rx_leak_ratio
* 0.23 V is the lowest |Vth| of the kit's devices (device survey) and 0.40 V the sg13_hv_pmos |Vth|
* of vo_fsw_8's Parker, the range of a gated 0 in sleep

.param vdd=1.2

Vdd vdd 0 {vdd}
Vidd vdd vdd_rx 0
Vin a 0 0
xrx a y vdd_rx 0 vo_inv_2

.dc Vin 0 0.40 0.01
.meas dc rx_leak_off_na find par('i(Vidd)*1e9') at=0
.meas dc rx_leak_vtp_lo_na find par('i(Vidd)*1e9') at=0.23
.meas dc rx_leak_vtp_na find par('i(Vidd)*1e9') at=0.40
.meas dc rx_leak_ratio param='rx_leak_vtp_na/rx_leak_off_na'
.meas dc rx_y_vtp_pct find par('100*v(y)/vdd') at=0.40

.control
set num_threads=1
.endc

.end

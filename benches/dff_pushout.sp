dff_pushout: vo_dff_1 CLK->Q of a rising Q against the setup of D to CLK's rise, from early data down past failed capture; figures clkq_early_ps, setup_capture_ps, setup_pushout_ps, pushout_at_capture_pct
.param vdd=1.2
.param setup=500p

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.2n 40p 40p 0.46n 1n)
Vd d 0 PWL(0 0 {1.2n-setup} 0 {1.24n-setup} {vdd})
xdut clk d q vdd 0 vo_dff_1
Cload q 0 10f

* maximum step 1 ps, 2000 steps a run
.tran 1p 2n 0 1p

* each run stores 0 at the first edge and offers D = 1 at the second; the runs are appended to
* pushout.txt, time restarting at 0, for the post script
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach su 500p 200p 160p 130p 127p 124p 121p 118p 115p 112p 109p 106p 103p 100p 97p 94p 91p 88p 85p 82p 79p 76p 73p 70p 67p 64p 61p 58p 55p 52p 49p 46p 43p 40p 37p 34p 31p 28p 25p
  alterparam setup=$su
  reset
  run
  wrdata pushout.txt v(clk) v(d) v(q)
  destroy all
end
.endc

.end

# Cases of the second review

The second review of the plan (issue "Cases from a second review of the plan") found five cases by
reading "Volga architecture" and the specification. They are R15 to R19 of "Design review of the
Volga plan". Each was checked against the plan and held, and the plan now carries a fix for each.
Their parts are not built yet. R16 was simulated on the extracted vo_dff_1 with the bench
dff_pushout, and R17 with the bench iso_sleep on the extracted vo_inv_2.

## R15: domino gates on the register clock

A footed domino gate evaluates while CLK is high, and its inputs may only rise in that phase. A
rising-edge register on the same CLK changes its output just after the edge, inside the evaluate
phase. An input that falls after the dynamic node has begun to discharge leaves the result of the
old data on Y, and nothing recharges the node before the next precharge. In the block the domino
gates therefore take a separate evaluate clock (ECLK), the complement of CLK delayed by td and held
low from park to park ("Volga architecture", section 10). Their Liberty states setup of A to D to
the rise of CLK and hold to its fall. The case was not simulated, since no domino gate exists yet.

## R16: clock-to-Q push-out in the constraint search

Near the edge of capture the latch resolves slowly, so the last point that still captures has a
clock-to-Q far beyond the delay table. A path timed with that setup and the tabled clock-to-Q is
optimistic. A bisection point therefore passes only if the value is captured and clock-to-Q is
within 10% of its value with early, stable data ("Volga architecture", section 7).

The case was simulated on the extracted vo_dff_1 with the bench dff_pushout (benches/dff_pushout.sp
and its post script). One ngspice process steps the setup of a rising D to the second CLK edge from
500 ps down to 25 ps, 3 ps apart near the edge, into 10 fF, and the script reads CLK->Q of each step
from the waveforms. The figures are from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main
at commit d379dac, 2026-12-22, where dff_pushout is a bench of signoff/volga.toml with two stretch
rows (dff_pushout_at_capture and dff_setup_margin).

| corner | CLK->Q, early data (ps) | smallest setup that captures (ps) | CLK->Q there (ps) | push-out there | setup within 10% (ps) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 178.9 | 52 | 257.6 | 44% | 73 |
| slow_1p08V_125C | 281.9 | 85 | 473.9 | 68% | 124 |

A setup taken from the captured value alone would be 21 ps (typ) and 39 ps (slow) shorter than the
push-out rule allows, and would pair with a clock-to-Q 44% and 68% beyond the delay table. The case
holds. The fix belongs to the characteriser (step 3 of the order of work in "Volga architecture",
section 13), which stands on the pending list until it applies the rule. tests/test_dff_pushout.py
holds the script's setup and CLK->Q of one step to ngspice's own measurement within 0.2 ps.

## R17: receivers of a gated output in sleep

In retention sleep a gated output at 0 sits at VGND, which the switch bench puts at 482 mV
(typ_1p20V_25C) and 391 mV (slow_1p08V_125C) ("Switch bench (vo_fsw_8)", section "Results"). An
always-on receiver on VSS then conducts. The bench iso_sleep (benches/iso_sleep.sp) holds one
vo_inv_2 on VSS, sweeps its input A from 0 to 0.40 V and reads its VDD current through a 0 V
source. The figures below are from
`signoff sim signoff/volga.toml iso_sleep --corner typ_1p20V_25C` and
`signoff sim signoff/volga.toml iso_sleep --corner slow_1p08V_125C`, on the Magic extraction of
vo_inv_2 as drawn at the time.

| corner | rx_leak_off_na (A = 0 V) | rx_leak_vtp_lo_na (A = 0.23 V) | rx_leak_vtp_na (A = 0.40 V) | rx_leak_ratio | rx_y_vtp_pct |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0606 | 18.88 | 1809 | 29870 | 99.70 |
| slow_1p08V_125C | 0.2597 | 50.95 | 2223 | 8560 | 99.20 |

The output of the receiver stays at 99% of vdd, so the logic value holds. Its supply current rises
by 200 to 310 times at 0.23 V and by 8,600 to 30,000 times at 0.40 V, to about 1.8 to 2.2 uA a
receiver. At the typical corner the slope is 92 mV a decade from 0 to 0.23 V and 86 mV a decade from
0.23 to 0.40 V, as for a subthreshold NMOS at 25 C, which checks the figures against each other. The
estimate of about 1800 times in the second review lies inside this range, and the multiple depends
on the level and the corner. The VGND levels of the switch bench are at or above the top of the sweep,
so the receivers of a vo_fsw_8 domain see at least the 0.40 V case.

The fix is the isolation cell vo_iso_1 ("Volga architecture", section 2), a NAND of A and SLEEP with
its output inverter on VSS. The SLEEP NMOS is in series below that of A, so A at VGND draws no
current while SLEEP = 0 holds X at 0. Every gated output that reaches always-on logic goes through
one, and the sleep-leakage figure of the wake-up study counts the receivers. Until vo_iso_1 exists,
iso_sleep is a bench of signoff/volga.toml with the stretch row iso_sleep_rx (rx_leak_ratio, no
limit), so every sign-off run records the case without gating on it.

## R18: D during the retention sequence

With D left at the stored value, a path from D to the stored node can hold or restore the value and
hide a loss. While CLK is low the master is transparent and holds the written value at the closed
gate of the slave, so a slave that lost its state in sleep is biased back as VGND recovers. After
the writing edge, with CLK low, the retention bench therefore sets D to the complement of the stored
value and holds it there until Q is read, for both stored values ("Volga architecture", section 11).
The case was not simulated, since the retention bench and vo_dfftm_1 do not exist yet.

## R19: Parker choice and retention margin

Ranked by leakage among the candidates that retain, the Parker search picks the weakest one, which
leaves the highest VGND in sleep and so the least voltage across the latch. A pass in a noise-free
run with matched devices says nothing of the margin under mismatch or supply droop. A candidate is
therefore kept only if it passes two locked rows on the extracted vo_dfftm_1: retention_tm_sleep
(VGND at the end of the sleep leg at most 60% of vdd) and retention_tm_droop (both stored values
read back with vdd at 80% in the sleep leg, over 30 mismatch samples). The kept candidates are
ranked by leakage, and the hold SNM in sleep is printed beside each ("Volga architecture", sections
8 and 11). No bench of the repository simulates the case yet, since the sizing loop and vo_dfftm_1
do not exist.

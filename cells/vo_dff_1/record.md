# vo_dff_1: record

Rising-edge D flip-flop on VSS, the ungated baseline of the library (Volga architecture, section 2).
A transmission-gate master-slave flip-flop of 24 sg13_lv devices at L = 0.13 um: two clock
inverters, an input inverter, the master (TG1, its inverter and a clocked feedback inverter), the
slave (TG2, its inverter and a clocked feedback inverter) and an output inverter. The master is
transparent while CLK is low and the slave while CLK is high, so Q takes D at the rising edge.
17 sites, 8.16 x 5.04 um = 41.13 um2.

| port | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| Q | output | D at the last rising edge of CLK |

## Devices

| devices | gate | between | W P / N (um) | why |
|---|---|---|---|---|
| MP0 MN0 | CLK | clkn | 1.12 / 0.74 | clkn drives four clocked gates, the second clock inverter and two Metal1 lines across the cell |
| MP1 MN1 | clkn | clkp | 1.12 / 0.74 | the same load on clkp, less the second inverter |
| MP2 MN2 | D | db | 0.64 / 0.42 | a small input pin; drives TG1 only |
| MP3 MN3 | clkp / clkn | db, m | 0.64 / 0.42 | TG1 writes the master, which its feedback does not fight (the feedback is off while TG1 is on) |
| MP4 MP5, MN4 MN5 | clkn, mb / clkp, mb | m | 0.42 | master feedback: only holds the node, smallest contacted width |
| MP6 MN6 | m | mb | 0.88 / 0.94 | drives TG2 and the slave node, on the CLK->Q path |
| MP7 MN7 | clkn / clkp | mb, s | 0.88 / 0.94 | TG2, on the CLK->Q path; 0.88 um is the most P width that keeps the mb column M1.b above level T1 |
| MP8 MP9, MN8 MN9 | clkp, sb / clkn, sb | s | 0.42 | slave feedback, as the master's |
| MP10 MN10 | s | sb | 1.12 / 0.94 | drives the output stage, the slave feedback and the sb line |
| MP11 MN11 | sb | Q | 1.12 / 0.74 | the output stage of the kit's sg13g2_dfrbpq_1, so that the comparison below has equal drive |

Thin oxide throughout: the cell is on VSS and ungated, and sg13_lv_nmos carries 379 against
45 uA/um of sg13_hv_nmos (device survey, Volga architecture, section 1). The first drawing had 0.84
and 0.55 um clock inverters, 0.84/0.74 um in the master inverter and TG2 and a 0.84/0.74 um slave
inverter. Extracted, it was 16% (rise) and 27% (fall) slower in CLK->Q than the kit's flip-flop at
typ_1p20V_25C, against 6% and 7% on the schematic (`signoff sim` of the kit_dff bench on a scratch
configuration, same day), because the clock lines and the sb line add about
4, 3 and 2 fF of wiring. The present widths (same area) bring that to 9% (bench kit_dff, below).

## Layout

Three diffusion strips in a row: the clock inverters (nodes clkp, VDD, clkn), the master and slave
(nodes VDD, db, m, x1/y1, VDD, mb, s, x2/y2, VDD, sb) and the output inverter (VDD, Q). Every node is
0.51 um from the next, the contacted gate pitch, including the two breaks between strips. The PMOS
hang from y = 4.64 under the VDD rail and the NMOS stand on y = 0.40 above the VSS rail, so that the
channel between them is free for routing. Where two widths meet, the Activ steps at the contact edge
of the narrower device (Act.c, Gat.d; "SG13G2 Layout Rules", sections 5.5 and 5.8).

A drain node with devices in both rows (clkp, clkn, db, m, mb, s, sb) joins them by a Metal2 bar
over the channel. The channel then holds five horizontal Metal1 lines, each reached by poly
contacts and by Via1 from the bars:

| level | y (um) | nets |
|---|---|---|
| T1 | 3.515 | clkn: the P gates of the master feedback and of TG2 |
| T2 | 3.035 | clkp: the P gates of TG1 and of the slave feedback, the N gates of the master feedback and of TG2 |
| T3 | 2.555 | clkn: the second clock inverter and the N gates of TG1 and of the slave feedback |
| A | 2.165 | CLK and D pins, m to the master inverter, s to the slave inverter |
| B | 1.775 | mb to the master feedback, sb to the slave feedback and the output inverter |

A clocked column has its P gate and its N gate on different clocks, so its two contacts need two
levels 0.48 um apart (poly pad and Gat.b), one above the other. TG1 has clkp above clkn and the
master feedback clkn above clkp, so clkn takes two lines, T1 and T3, joined at the clkn bar.
Level B clears the N-side Via1 pads, which stand M2.b above the VGND strip's place.

```
y 5.04 ============================== VDD ==============================
        P strips hang from 4.64        |  PMOS of every column   |
y 3.5   T1 ---- clkn -------------------------+
y 3.0   T2 ---- clkp ----------------------------+      Metal2 bars cross
y 2.6   T3 ---- clkn ----------------------------+      the channel at each
y 2.2   A  CLK   D    m ------        s ------          drain node
y 1.8   B                  mb ----        sb ---------
        N strips stand on 0.40             |  NMOS of every column   |
y 0    ============================== VSS ==============================
        clock strip | master and slave strip              | output
```

| pin | layer | landing (Metal2 track, Metal1 track) |
|---|---|---|
| CLK | Metal1 | x = 0.96, y = 2.10 |
| D | Metal1 | x = 1.92, y = 2.10 |
| Q | Metal1, the Q column through the channel | x = 7.68, y = 2.10 |

Each landing lies on a Metal2 track of the router's grid (x = 0.48 k from the cell's left edge,
tracks 2, 4 and 16) between the Metal2 bars, with room for a Via1 and its Metal2 pad at M2.b.
tests/test_pin_access.py finds that access in the cell's LEF.

## For vo_dfftm_1

vo_dfftm_1 takes these devices in these places. Its five NMOS source columns (VSS nodes of the three
strips) stop short of the VSS rail and drop a Via1 onto the VGND strip at y = 0.84. The tests in
tests/test_vgnd_footprint.py hold that each of these columns has room for that via and that this cell
keeps Metal2 and Via1 off the strip's footprint. Right of the output inverter's Q node lies only the Q
landing (its Metal1 reaches x = 7.825), so the footer and the Parker of vo_dfftm_1 are appended
there, and the N-side Via1 pads already keep M2.b from the strip. The core of both cells is drawn by
one function (src/volga/layout/dff.py), so that the places of the devices cannot drift apart.

## Against the kit's flip-flop

Bench `kit_dff` ("vo_dff_1 against the kit's sg13g2_dfrbpq_1"), both cells as signoff's Magic
extracts them, from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main at commit d379dac,
2026-12-22:

| figure | typ_1p20V_25C vo_dff_1 | sg13g2_dfrbpq_1 | slow_1p08V_125C vo_dff_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|---|
| area (um2) | 41.13 | 48.99 | 41.13 | 48.99 |
| CLK->Q, Q rising (ps) | 180.97 | 166.11 | 282.21 | 258.24 |
| CLK->Q, Q falling (ps) | 188.04 | 172.27 | 296.74 | 273.06 |
| energy per clock cycle, D toggling (fJ) | 63.38 | 62.74 | 50.82 | 50.37 |
| leakage, VDD (pW) | 402.1 | 437.2 | 2216 | 2470 |
| leakage with the input pins (pW) | 419.9 | 487.6 | 2219 | 2479 |

vo_dff_1 takes 16% less area, is 9% slower in CLK->Q at both corners, takes 1% more energy per cycle
and leaks 8 to 10% less from VDD. The kit cell also has an asynchronous reset (RESET_B, held high
here), which costs it 8 more transistors (32 against 24). The comparison leaves that function out,
so the area figure flatters vo_dff_1. The kit cell also drives its slave feedback from a node
of its own, where vo_dff_1 hangs its slave feedback on sb beside the output stage.

The Liberty of the library (lib/volga_CORNER.lib, written by `volga views` and equal to the one
rebuilt in the CI run at commit 738e3dc) gives, at the kit's own grid point for sg13g2_dfrbpq_1
(0.0186 ns on CLK, 0.3 pF), CLK->Q of 975.6 ps (Q rising) and 821.6 ps (Q falling) at
typ_1p20V_25C, against the kit Liberty's 987.3 and 820.0 ps. The Liberty committed at commit 2959cf9
(8 slews by 10 loads, three corners, equal to the one rebuilt in the CI run at that commit) gives the
same two figures at typ_1p20V_25C, 1531.4 and 1360.1 ps at slow_1p08V_125C (kit 1541.6 and
1350.1 ps), and 623.9 and 548.4 ps at fast_1p32V_m40C (kit 635.0 and 552.1 ps). At the middle constraint point (0.3294
ns on D and on CLK), setup is 117.8 ps (D rising) and 52.7 ps (D falling) and hold -68.4 and 9.2 ps at
typ_1p20V_25C; at slow_1p08V_125C, 173.8 and 76.3 ps, and -87.4 and 16.2 ps. Each constraint point
keeps CLK->Q within 10% of its value with early data ("Cases of the second review", section "R16").
Bench dff_pushout measures how far clock-to-Q
pushes out near the edge of capture ("Cases of the second review", section "R16").

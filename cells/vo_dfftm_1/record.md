# vo_dfftm_1: record

The tri-mode retention D flip-flop of Volga architecture, section 2, after the tri-mode flip-flop of
"Noise-aware data preserving sequential MTCMOS circuits with dynamic forward body bias" (Jiao and
Kursun), section 2.3 and Fig. 4. The core is vo_dff_1 (24 sg13_lv devices, the same sizes and the
same places), with every NMOS source on VGND instead of VSS. A footer MF (gate SLEEP) and a Parker
MPK (gate PARK) join VGND to VSS, so that one vo_dfftm_1 is a complete tri-mode flip-flop, and its
VGND pin lets a row share one virtual ground, to which vo_fsw_8 adds footer and Parker width.

| port | direction | function |
|---|---|---|
| CLK | input | clock, rising edge; held low from park to park |
| D | input | data |
| SLEEP | input | footer gate, active low |
| PARK | input | Parker gate, active low |
| Q | output | D at the last rising edge of CLK; at VGND for a 0 in sleep |
| VGND | inout | virtual ground, the Metal2 strip at y = 0.84, full width |

| mode | SLEEP | PARK | VGND | data |
|---|---|---|---|---|
| active | 1 | 1 | footer on, near VSS | clocked |
| park | 1 | 0 | footer and Parker on, near VSS | held, CLK low |
| retention sleep | 0 | 0 | the Parker holds it near its threshold | held in the slave |
| deep sleep | 0 | 1 | floats up towards vdd | lost |

Entry and exit go active, park, sleep, park, active. CLK is low from park to park, so the master is
transparent and the slave holds the data. A gated output at 0 rises with VGND in sleep and must pass
through vo_iso_1 before it reaches always-on logic ("Cases of the second review", section "R17").

## Devices

| device | model | W (um) | L (um) | between | gate |
|---|---|---|---|---|---|
| MP0 to MP11, MN0 to MN11 | sg13_lv_pmos, sg13_lv_nmos | as vo_dff_1 | 0.13 | as vo_dff_1, NMOS sources on VGND | as vo_dff_1 |
| MF | sg13_lv_nmos | 1.80 | 0.13 | VGND (drain), VSS (source and body) | SLEEP |
| MPK | sg13_lv_pmos | 0.42 | 0.13 | VGND (source), VSS (drain); body on the VDD NWell | PARK |

Both switches are thin-oxide. The reference's switches are high-|Vth|, which maps to the kit's
sg13_hv devices (Volga architecture, section 1). Runs A and C below compare the two for the
Parker. Both keep the data in the retention benches, but an sg13_hv_pmos Parker leaves VGND at 48
to 50% of vdd in sleep, 10 points from the 60% line of retention_tm_sleep, where the thin-oxide
Parker holds it at 22 to 26%, near its threshold. The hv Parker takes 35 to 45% off the sleep power.
The thin-oxide Parker is chosen for the margin ("Cases of the second review", section "R19") and
because it keeps the cell free of ThickGateOx and its spacing rules (TGO.a to TGO.f), in the core's
diffusion strips. The Parker search of the sizing loop (Volga architecture, section 8) revisits the
choice on the extracted cell against the margin rows. The footer's type hardly moves VGND in sleep
(the Parker sets it), so the footer is thin-oxide too.

### Body of the Parker

The Parker's body is the row's VDD NWell, because NW.b1 leaves no room for an NWell on VGND in this
cell ("Design review of the Volga plan", R2). This departs from the reference's zero body bias:
with its source at VGND and its body at vdd, the Parker sits under about 0.9 V of reverse body bias
in sleep, which raises its |Vth| and VGND. The VGND figures below are measured with that body.

## Switch type: runs A and C

Run A: retention sleep (SLEEP = PARK = 0), CLK low, D at the complement of the stored value; one
`.op` of the schematic's core with MF (sg13_lv_nmos, W 1.8) and each Parker. VGND in % of vdd and
the power from VDD, for a stored 0 / a stored 1.

| Parker | tt 1.2 V 25 C: VGND | power (pW) | ss 1.08 V 125 C: VGND | power (pW) |
|---|---|---|---|---|
| sg13_lv_pmos W 0.42 L 0.13 (chosen) | 22.1 / 21.8% | 251 / 248 | 26.1 / 25.4% | 1850 / 1553 |
| sg13_lv_pmos W 0.42 L 0.30 | 24.1 / 23.9% | 241 / 238 | 26.2 / 25.5% | 1848 / 1551 |
| sg13_hv_pmos W 0.42 L 0.40 | 47.7 / 47.4% | 163 / 163 | 48.6 / 49.2% | 952 / 1099 |
| sg13_hv_pmos W 1.0 L 0.40 | 46.8 / 46.5% | 165 / 165 | 46.7 / 47.4% | 977 / 1144 |

At ss, three of these operating points started from the stored state (.nodeset on s, sb and Q)
ended in the other state. ngspice's gmin stepping drops the nodesets, so A's Q is not a retention
figure. Run C ran the retention benches on a scratch copy of the schematic with MPK replaced by
sg13_hv_pmos W 0.42 L 0.40 (`signoff sim ... --schematic`): kept0 = kept1 = 1 at both corners,
vgnd_sleep_pct 47.7 (tt) and 49.9 (ss), and retention_tm_droop kept both values in 30 of 30
samples at each corner, with VGND at the floor of the droop between 0.482 and 0.515 V (tt) and
0.445 and 0.482 V (ss).

The same run in the other modes, with the chosen switches (stored 0 / stored 1):

| mode | tt 1.2 V 25 C: VGND | power (pW) | ss 1.08 V 125 C: VGND | power (pW) |
|---|---|---|---|---|
| active (SLEEP = PARK = 1) | 0.0 / 0.0% | 468 / 462 | 0.0 / 0.0% | 2798 / 2368 |
| park (SLEEP = 1, PARK = 0) | 0.0 / 0.0% | 468 / 462 | 0.0 / 0.0% | 2798 / 2368 |
| retention sleep | 22.1 / 21.8% | 251 / 248 | 26.1 / 25.4% | 1850 / 1553 |
| deep sleep (SLEEP = 0, PARK = 1) | 86.3 / 85.9% | 77 / 89 | 85.2 / 85.0% | 438 / 440 |

Retention sleep takes 46% less power than active at tt and 34% less at ss. The hv Parkers take a further 35% (tt) to 45% (ss) off the sleep
power but halve the voltage across the latch, the margin that "Cases of the second review", section
"R19" warns against ranking away. At 90 C (tt, 1.2 V) the chosen Parker holds VGND at 23.2 / 22.8%
and the hv Parker of W 0.42 at 47.7 / 47.3%. The Parker search of the sizing loop (Volga
architecture, section 8) revisits this choice against the margin rows.

## Footer width: run B

CLK->Q of the schematic into four sg13g2_inv_1 inputs, 30 ps input edges, 4 ns clock period, Parker
off, against the same core with VGND shorted to VSS (footer width 0):

| footer W (um) | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) | largest VGND at tt (mV) |
|---|---|---|---|---|---|
| 0 (VGND on VSS) | 171.2 | 166.3 | 264.7 | 258.9 | 0 |
| 0.74 | 203.5 | 222.2 | 319.0 | 350.1 | 162 |
| 1.0 | 195.0 | 206.5 | 304.4 | 324.0 | 128 |
| 1.5 | 186.9 | 192.3 | 290.6 | 300.6 | 90 |
| 1.8 (chosen) | 184.2 | 187.6 | 286.1 | 293.1 | 76 |
| 2.0 | 182.8 | 185.4 | 283.8 | 289.4 | 69 |
| 3.0 | 178.8 | 178.7 | 277.1 | 278.6 | 47 |

The fall suffers more, because the output stage discharges Q through VGND. 1.8 um is the widest
single finger that fits under the NWell edge (N+ Activ from y = 0.40 to NW.d below it), so one
split-gate column carries the footer and the Parker. With 1.8 um the cell alone is 7.6% (rise) and
12.8% (fall) slower than its core on VSS at tt, and 8.1% and 13.2% at ss. A second finger would
take one more site and bring that to about 4.5% and 7.5% (W 3.0). In a register the cells share
VGND with vo_fsw_8, whose footer adds 16 um, and the sizing rule of Volga architecture, section 8
(row sizing_sr8) is judged there.

## Layout

21 sites, 10.08 x 5.04 um = 50.80 um2, 1.24 times vo_dff_1 (17 sites, 41.13 um2). The core is drawn
by the same function as vo_dff_1 (src/volga/layout/dff.py): every node and device in the same place,
the same channel levels and the same CLK, D and Q landings. Its five NMOS source columns (the VSS
nodes of vo_dff_1) stop short of the rail and drop a Via1 onto the VGND strip.

The footer and the Parker share one split-gate column right of the Q landing, between two nodes
0.51 um apart:

| node | x (um) | N side | P side |
|---|---|---|---|
| VGND | 8.09 | MF drain, Via1 onto the strip | MPK source, Metal2 bar down into the strip |
| VSS | 8.60 | MF source, Metal1 down to the rail | MPK drain, Metal2 bar over the channel to the N side's Via1 |

The VGND node stands 0.56 um right of the Q node, not one pitch, so that its bar and column keep
M2.b and M1.b from the Via1 pad and the Metal1 of the Q landing. MF's Activ runs from y = 0.40 to
2.20, under the N+ band's top (NW.d below the NWell edge); MPK hangs from y = 4.64. PARK takes its
contact on channel level T1 and SLEEP on T3, the lowest level that keeps Cnt.e from MF's Activ.

Metal2 tracks lie on the router's grid, x = 0.48 k from the left edge (the kit's tracks.info starts
the grid at 0), and every landing holds a Via1 with its Metal1 caps inside the pin.

| pin | layer | landing (Metal2 track, Metal1 track line) |
|---|---|---|
| CLK, D, Q | Metal1 | as vo_dff_1: tracks 2, 4 and 16 (x = 0.96, 1.92, 7.68), line 5 (y = 2.10) |
| SLEEP | Metal1 | track 19 (x = 9.12), line 6 (y = 2.52) |
| PARK | Metal1 | track 20 (x = 9.60), line 8 (y = 3.36) |
| VGND | Metal2 | the strip, y = 0.69 to 0.99, full width |

SLEEP and PARK each have a Metal2 track of their own. The switch column's Metal2 bars close tracks
17 and 18, and track 19 is the only one between the bars and the edge of a 20-site cell, so the cell
takes a 21st site for track 20. PARK's Metal1 runs on under track 19 to track 20 and ends 0.335 um
from the right edge. On each pin's track a Metal2 wire keeps M2.b from the Via1 up to the top edge
and down to 0.21 um above the VGND strip, which closes every track at the bottom of the row.
tests/test_pin_access.py checks this on the built LEF. Its failing case is the 20-site LEF, whose
pins shared one landing at x = 9.36, between the router's tracks 19 and 20, with track 19 0.08 um
from the VSS node's bar.

## Retention

The benches retention_tm and retention_tm_droop ("Volga architecture", section 11) on the 21-site
cell as signoff's Magic extracts it, from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main
at commit 2959cf9, 2026-12-23, on 8 cores (`signoff run signoff/volga.toml -j 8`):

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | limit (locked rows) |
|---|---|---|---|---|
| kept0, kept1 | 1, 1 | 1, 1 | 1, 1 | at least 1 |
| vgnd_park_pct | 2.5e-5 | 1.5e-4 | 2.3e-5 | at most 4 |
| vgnd_sleep_pct | 22.01 | 26.12 | 21.71 | at most 60 |
| VGND at the end of each park leg, stored 0 / 1 | 0.15 / 0.14 uV | 1.42 / 1.20 uV | 0.21 / 0.20 uV | |
| VGND at the end of the sleep leg, stored 0 / 1 | 264.1 / 261.3 mV | 282.1 / 274.3 mV | 286.5 / 285.9 mV | |
| retention_tm_droop: samples that kept both values | 30 of 30 | 30 of 30 | 30 of 30 | every sample |
| VGND at the floor of the droop (vdd at 80%), over the samples | 206 to 247 mV | 225 to 265 mV | 221 to 255 mV | |

The park and sleep figures at the typical and slow corners equal those of the 20-site cell in the
run at commit e587805 (2026-12-22) to the digits given. Moving the core 0.24 um onto the router's
Metal2 grid and giving SLEEP and PARK a track each changed no device and no net. The droop floor
over the 30 samples moved from 209 to 247 mV to 206 to 247 mV at typ and from 228 to 267 mV to 225
to 265 mV at ss. signoff judges the mismatch row at the typical corner; the samples at the slow and
fast corners come from `signoff sim signoff/volga.toml retention_tm_droop --corner
slow_1p08V_125C,fast_1p32V_m40C --samples 30 -j 6` on the extraction of the working tree at commit
2959cf9, 2026-12-23.

The test tests/test_retention_op.py holds VGND at the end of the sleep leg to a DC
operating point of the same extracted cell in sleep within 5%: the operating point gave 264.2 and
261.4 mV at typ and 282.2 and 274.3 mV at ss.

The hold SNM of the slave latch in retention sleep at 90 C (tt, 1.2 V), a butterfly of its two
halves from the schematic between VDD and the sleep VGND of the extracted cell (278 mV), is 375 mV
(bench hold_snm, stretch row hold_snm_sleep). "Noise-aware data preserving sequential MTCMOS
circuits with dynamic forward body bias", Table 6 gives 193.3 to 244.0 mV for its tri-mode
flip-flop with a high-|Vth| Parker and 214.2 to 267.5 mV with its forward-body-biased low-|Vth|
Parker, at 90 C in its 80 nm process at vdd 1 V. Our latch has about 0.92 V across it, against
about 0.69 V there (vdd 1 V less the 310 mV |Vth| of its high-|Vth| PMOS, section 4).

With SLEEP and PARK swapped (tests/faults/dfftm_sleep_park_swap.patch, run once on a scratch copy
before its entry was written, `signoff sim signoff/volga.toml retention_tm` on the extracted cell),
VGND rose to 86.3% of vdd in the park legs at typ and 85.3% at ss, and the stored 0 was lost at both
corners; the stored 1 was kept. In the CI run at commit 2959cf9, with the patch regenerated for the
21-site layout, signoff's fault check caught it by retention_tm_park at 85.3% to 87.2% of vdd over
the three corners.

## Runs

ngspice-45 with the kit's PSP models (cornerMOSlv.lib and cornerMOShv.lib, sections mos_tt and
mos_ss), `set num_threads=1`, one process for each point. The core is the schematic export of
vo_dff_1 with its NMOS sources moved to VGND (the same netlist as vo_dfftm_1's without MF and MPK),
and the two switches are instantiated beside it, so that their model, W and L can be swept. Run A
(sleep, stored 0):

```
* vo_dfftm_1 switch type, retention sleep, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp 125
VDD VDD 0 1.08
VSS VSS 0 0
VC CLK 0 0
VD D 0 1.08
VS SLEEP 0 0
VP PARK 0 0
X1 CLK D Q VGND VDD VSS core
XF VGND SLEEP VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XP VSS PARK VGND VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.nodeset v(x1.s)=0 v(x1.sb)=1.08 v(Q)=0
.control
set num_threads=1
op
print v(vgnd) v(q) i(vdd)
.endc
.end
```

Run B replaces the sources with `VC CLK 0 pulse(0 vdd 1n 30p 30p 1.97n 4n)` and `VD D 0 pulse(0
vdd 0.5n 30p 30p 3.97n 8n)`, PARK at vdd, SLEEP at vdd, four `sg13g2_inv_1` on Q, `.tran 1p 18n`,
and measures CLK->Q from the CLK edges at 9 and 13 ns (50% to 50%).

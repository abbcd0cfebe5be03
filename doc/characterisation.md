# Characterisation

`volga views` simulates each cell's extracted netlist (build/extracted/CELL.spice, from `signoff
extract`) in ngspice at every corner of signoff/volga.toml and writes one Liberty file per corner to
build/views/lib/, the Verilog and the library LEF. The grid, thresholds and solver options are the
`Settings` of src/volga/characterise/settings.py. The cache in build/views/cache keys on them, on the
netlist and on `REVISION`, which must be raised whenever a change moves the figures.

## Grid

| index | points |
|---|---|
| input slew of delay, slew and energy tables (ns) | 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output load at drive 1 (pF) | 0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| data slew and clock slew of setup and hold (ns) | 0.0186, 0.3294, 1.263 |

Loads past the first are multiplied by the cell's drive, the number that ends its name, as in the
kit's tables. vo_inv_2 is therefore characterised into 0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078,
0.1296, 0.216, 0.36 and 0.6 pF. An input's max_transition is the last slew and an output's
max_capacitance the last load. Setup and hold are taken at the first load. The constraint slews must
be points of the slew index, because each constraint search takes the delay table's clock-to-Q at
its clock slew as the early-data reference. Each Verilog specify delay is the table entry at the
middle of both indices (0.3294 ns, and 0.039 pF times the drive).

## Thresholds and input edge

Delays are measured from 50% of vdd at the input to 50% at the output. Slews are 20% to 80% times,
with a derate of 1. Every input edge is a straight ramp whose 0% to 100% time is the table's slew
divided by 0.6. The Liberty header states the same thresholds, and signoff re-simulates with a
straight ramp, which is its default waveform.

## Choice of points

The grid holds every point of the kit's 7 × 7 delay tables (TIMING_DELAY_7x7ds1 in
sg13g2_stdcell_typ_1p20V_25C.lib), so that a table of ours can be read beside the kit's point for
point. Four points are added where the kit's intervals are too wide for an inverter:

- The loads 0.003, 0.006 and 0.0117 pF lie below the kit's 0.0234 pF. There the delay and slew of
  vo_inv_2 rise steeply with load and then bend, at every input slew.
- The slew 0.0576 ns lies between the kit's first two. At light load the delay and slew bend with
  input slew there.

The places come from a one-off characterisation of the three logic cells on a denser grid (15 slews
by 16 loads, working tree on 2026-12-23), whose tables were compared with their interpolation from
candidate grids. That study is not kept and no figure of it is given here. The signoff runs below
show the effect. The old 5 × 5 grid (5 of the kit's slews by 5 of its loads) failed at 213 ps into
23.9 fF (run B). The kit's 7 × 7 grid with 1.8852 ns added still failed at 2196 ps into 23.9 fF,
with -14.1% in delay and -10.4% in slew for vo_inv_2 A to Y rising at typ_1p20V_25C (run T). The
flip-flops' clock-to-Q tables passed on the old grid too (run B).

signoff simulates setup and hold at one grid point only and judges no constraint between points, so
the constraint grid stays 3 × 3.

## Error between grid points

signoff/volga_models.toml is a sign-off configuration of kind models over the same Liberty and the
same extracted netlists. Its arcs check judges each delay and slew table at one grid point and at one
point in the middle of a grid cell, which it picks, within 5% or 2 ps of ngspice. The tables below
give, for each cell and corner, the worst of these between-point errors (table less ngspice, over
ngspice), with its input slew and load. The point that signoff picks moves with the grid, so the
figures judge the grid at a sample of points, not at every cell.

Delay:

| cell | corner | before (run B) | at | after (run A) | at |
|---|---|---|---|---|---|
| vo_inv_2 | typ_1p20V_25C | -0.1% (-0.2 ps) | 57.6 ps, 88.2 fF | -2.5% (-5.1 ps) | 1885 ps, 9 fF |
| vo_inv_2 | slow_1p08V_125C | -14.4% (-22.3 ps), fails | 213 ps, 23.9 fF | -0.2% (-0.9 ps) | 38.1 ps, 172.8 fF |
| vo_inv_2 | fast_1p32V_m40C | -4.5% (-21.7 ps) | 1885 ps, 88.2 fF | -2.6% (-23.8 ps) | 1885 ps, 288 fF |
| vo_dff_1 | typ_1p20V_25C | -1.7% (-14.8 ps) | 796.2 ps, 240 fF | -0.5% (-1.1 ps) | 135.3 ps, 4.5 fF |
| vo_dff_1 | slow_1p08V_125C | -1.7% (-6.8 ps) | 213 ps, 12.2 fF | -0.1% (-1.0 ps) | 77.1 ps, 144 fF |
| vo_dff_1 | fast_1p32V_m40C | -3.0% (-9.6 ps) | 796.2 ps, 44.1 fF | -1.0% (-3.9 ps) | 1885 ps, 31.2 fF |
| vo_dfftm_1 | typ_1p20V_25C | -1.5% (-8.0 ps) | 1885 ps, 12.2 fF | -0.5% (-1.7 ps) | 251.7 ps, 31.2 fF |
| vo_dfftm_1 | slow_1p08V_125C | -3.6% (-21.0 ps) | 796.2 ps, 12.2 fF | -0.6% (-5.8 ps) | 951.9 ps, 86.4 fF |
| vo_dfftm_1 | fast_1p32V_m40C | -0.7% (-4.2 ps) | 1885 ps, 122.4 fF | -0.6% (-1.6 ps) | 251.7 ps, 31.2 fF |

Slew:

| cell | corner | before (run B) | at | after (run A) | at |
|---|---|---|---|---|---|
| vo_inv_2 | typ_1p20V_25C | +0.5% (+2.1 ps) | 213 ps, 244.8 fF | -1.9% (-4.9 ps) | 1885 ps, 9 fF |
| vo_inv_2 | slow_1p08V_125C | +2.0% (+1.9 ps) | 213 ps, 23.9 fF | -0.3% (-2.0 ps) | 38.1 ps, 172.8 fF |
| vo_inv_2 | fast_1p32V_m40C | -4.0% (-18.8 ps) | 1885 ps, 88.2 fF | -2.4% (-18.4 ps) | 1885 ps, 288 fF |
| vo_dff_1 | typ_1p20V_25C | -0.5% (-2.3 ps) | 57.6 ps, 122.4 fF | -0.3% (-0.1 ps) | 135.3 ps, 4.5 fF |
| vo_dff_1 | slow_1p08V_125C | +1.8% (+1.4 ps) | 213 ps, 12.2 fF | -0.5% (-4.2 ps) | 77.1 ps, 144 fF |
| vo_dff_1 | fast_1p32V_m40C | -0.4% (-1.3 ps) | 1885 ps, 122.4 fF | -0.4% (-1.6 ps) | 1885 ps, 144 fF |
| vo_dfftm_1 | typ_1p20V_25C | +2.5% (+1.5 ps) | 1885 ps, 12.2 fF | -0.2% (-0.3 ps) | 77.1 ps, 51.9 fF |
| vo_dfftm_1 | slow_1p08V_125C | +2.0% (+1.9 ps) | 796.2 ps, 12.2 fF | -0.4% (-3.8 ps) | 251.7 ps, 144 fF |
| vo_dfftm_1 | fast_1p32V_m40C | -0.3% (-0.9 ps) | 57.6 ps, 122.4 fF | -0.2% (-0.4 ps) | 38.1 ps, 86.4 fF |

The runs, all on one machine with 8 cores (signoff 1.6c):

| run | command | tree and grid | verdict |
|---|---|---|---|
| B | `signoff run signoff/volga_models.toml -j 5` | working tree at commit c4d21bc on 2026-12-23, 5 × 5 grid, Liberty from `volga views -j 8` | SIGNOFF FAIL, on the one item above |
| T | `signoff run signoff/volga_models.toml --only logic,liberty,arcs -j 5` | copy of the working tree on 2026-12-23, the kit's 7 × 7 grid with 1.8852 ns added | arcs failed, on the two items named above |
| A | `signoff run signoff/volga_models.toml -j 5` | working tree on 2026-12-23, the grid above, after `volga views -j 5` | SIGNOFF PASS |

`volga views` extracted the cells again before run A, because layout work in the same tree had
rebuilt their GDS, so the netlists of run A are not those of run B. The same grid on run B's netlists
(a copy of the tree, same day) gave the same worst figures within 0.1 percentage point.

## Run time

The budget for extraction and characterisation of the whole library at three corners is 15 minutes
on 2 cores.

| grid | ngspice runs | `volga views -j 5`, wall / CPU | `taskset -c 6,7 volga views -j 2`, wall / CPU |
|---|---|---|---|
| 5 × 5 | 351 | 180 s / 883 s | 437 s / 867 s |
| 8 × 10 | 846 | 247 s / 1218 s | 596 s / 1185 s |

Each figure is `/usr/bin/time -v` of one run with an empty cache on a copy of the working tree with that grid on
2026-12-23 (VOLGA_ROOT set to the copy), with the extracted netlists of run B, so no extraction is
included. CPU is user plus system time. Other work shared the machine (load average about 4 of 8
cores). Summed over the ngspice runs of the two -j 5 runs (build/views/runs/seconds.txt), setup and
hold took 655 s and 641 s, and the delay tables grew from 210 s to 561 s. In the working tree,
`volga views -j 5` on the new grid, which extracted the six cells first, took 265 s of wall time and
1303 s of CPU.

## What signoff does not judge here

- The reference check (kind models) compares the median error of delays and slews with the kit's
  tables, for cells of the kit. In runs B and A it was N/A at all three corners, saying for
  each that "the kit ships none of its cells" at that process, voltage and temperature, and that no
  table was compared with the kit's. The kit does ship Liberty at these three corners, so this reads
  as none of our cells being a kit cell, and the check does not apply to them. Our cells are set
  beside the kit's by the stretch rows of the kit_inv and kit_dff benches in signoff/volga.toml
  (doc/kit_compare.md, doc/kit_compare_dff.md).
- vo_tap, vo_fill_1 and vo_fsw_8 have no output. signoff notes that they have no logic and no arc
  to simulate, and judges only their Liberty pins. The pin capacitance of vo_fsw_8's SLEEP and PARK
  is not compared with ngspice.
- The capacitance of vo_dfftm_1's SLEEP and PARK is not simulated, since `legal = "SLEEP & PARK"`
  allows no input sequence that moves them. tests/test_switch_pin_cap.py compares these four pin
  capacitances with a hand calculation from the gate area and the model cards, within 35%, once for
  the devices alone and once for the extracted devices with the extraction's wiring. PARK of
  vo_dfftm_1 is half wiring, so it misses the first comparison (a listed miss) and passes the
  second.
- Setup, hold, capacitance, leakage and energy are compared only roughly (signoff's note), and
  constraints at one grid point.

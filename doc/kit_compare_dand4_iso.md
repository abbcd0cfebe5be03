# vo_dand4_1 and vo_iso_1 against the kit's sg13g2_and4_1 and sg13g2_and2_1

The command benches `kit_dand4` (`python3 benches/kit_compare.py kit_dand4`, decks
benches/kit_dand4.sp and benches/kit_dand4_leak.sp) and `kit_iso` (deck benches/kit_iso.sp)
simulate each Volga cell beside the kit cell of the same function at each signed-off corner. The same
script runs the inverter and flip-flop comparisons ("vo_inv_2 against the kit's sg13g2_inv_2" and
"vo_dff_1 against the kit's sg13g2_dfrbpq_1"). All four cells are signoff's Magic extractions. The
benches read the kit cells from build/extracted/sg13g2_and4_1.spice and
build/extracted/sg13g2_and2_1.spice, which `signoff extract signoff/volga.toml sg13g2_and4_1
sg13g2_and2_1` writes, and a missing file fails the bench. Areas are the SIZE of each cell's LEF:
ours from build/lef, the kit's from its sg13g2_stdcell.lef. Every figure is a stretch row of
signoff/volga.toml (kit_dand4_* and kit_iso_*), printed with no limit.

## The runs

Figures from `signoff sim signoff/volga.toml kit_dand4 --corner typ_1p20V_25C,slow_1p08V_125C`
and the same for kit_iso, on the working tree of 2026-12-23 (signoff 1.6c, ngspice-45), read from
spec/values.csv of each run. The layouts were those of build/gds at the time: vo_dand4_1.gds of 03:44
UTC (NMOS stack 1.00 um, foot 1.30 um, output stage 1.80/0.50 um) and vo_iso_1.gds of 03:00 UTC.
Halving the time step from 1 ps to 0.5 ps at typ_1p20V_25C moved no delay by more than 0.013 ps
(scratch copies of both run folders, same day).

### vo_dand4_1 and sg13g2_and4_1

| figure | typ_1p20V_25C vo_dand4_1 | typ sg13g2_and4_1 | slow_1p08V_125C vo_dand4_1 | slow sg13g2_and4_1 |
|---|---|---|---|---|
| area (um2) | 19.35 | 14.52 | 19.35 | 14.52 |
| CLK->Y, Y rising, A to D high before CLK (ps) | 124.30 | | 191.11 | |
| A->Y, Y rising, A last while CLK is high (ps) | 105.64 | | 164.68 | |
| A->X, X rising, B to D high (ps) | | 155.17 | | 249.05 |
| CLK->Y, Y falling at precharge (ps) | 169.46 | | 263.81 | |
| A->X, X falling (ps) | | 89.54 | | 136.05 |
| energy per cycle, less leakage (fJ) | 43.04 | 36.16 | 33.29 | 28.53 |
| leakage, VDD, mean of every state (pW) | 107.97 | 118.06 | 793.3 | 587.3 |
| leakage with the input pins (pW) | 152.46 | 138.16 | 803.1 | 591.3 |

Against the A->X rise of the kit cell, the CLK->Y rise of vo_dand4_1 is 19.9% (typ) and 23.3% (slow)
shorter, and its A->Y rise 31.9% and 33.9% shorter. The domino gate takes 19.0% and 16.7% more energy
per cycle. Its VDD leakage is 8.5% lower at typ and 35.1% higher at slow (10.4% and 35.8% higher with
the input pins). It covers 33% more area, since the kit cell is 3.84 x 3.78 um and vo_dand4_1 is
3.84 x 5.04 um.

### vo_iso_1 and sg13g2_and2_1

| figure | typ_1p20V_25C vo_iso_1 | typ sg13g2_and2_1 | slow_1p08V_125C vo_iso_1 | slow sg13g2_and2_1 |
|---|---|---|---|---|
| area (um2) | 12.10 | 9.07 | 12.10 | 9.07 |
| A->X, X rising (ps) | 96.38 | 93.17 | 148.22 | 142.85 |
| A->X, X falling (ps) | 80.48 | 77.76 | 121.37 | 117.04 |
| energy per A cycle, less leakage (fJ) | 34.24 | 33.50 | 26.93 | 26.32 |
| leakage, VDD, mean of four states (pW) | 111.45 | 111.45 | 625.8 | 625.8 |
| leakage with the input pins (pW) | 126.45 | 126.45 | 628.4 | 628.4 |

vo_iso_1 has the devices of sg13g2_and2_1 in the same stack order, so its leakage is the kit cell's
to within 0.0001%. Its wiring in the taller cell makes it 3.5% (typ) and 3.8% (slow) slower on the
rising edge, 3.5% and 3.7% on the falling edge, and costs 2.2% and 2.3% more energy. It covers 33%
more area (2.40 x 5.04 um against 2.40 x 3.78 um).

## The stimulus

- Inputs are ideal 40 ps ramps (0 to 100%), and delays are taken from 50% to 50% of vdd.
- Each output drives four inputs of the kit's sg13g2_inv_1, the same load for both cells. That
  inverter has the devices of the kit cells' output stage (1.12/0.74 um), so the load is their FO4.
- vo_dand4_1 has VGND on VSS, and B, C and D are held high. CLK has a 2 ns period. A alternates
  between two kinds of cycle. In one, A rises 0.3 ns before CLK, and CLK->Y is taken. In the other,
  A rises 0.5 ns after CLK as the latest input, and A->Y is taken. A falls 0.2 ns after CLK falls in
  both, so Y rises and falls once a cycle. The kit's A rises 0.5 ns after each CLK rise and falls
  with ours, with B, C and D high. The first two cycles are discarded, and the delays are taken on
  the third and fourth.
- vo_iso_1 has SLEEP high and sg13g2_and2_1 has B high. A has a 2 ns period, and both edges are
  taken in the second period.
- Each cell under test has a supply of its own. Its charge over the measured cycles times vdd, per
  cycle, less leakage times the period, is the energy per cycle. For vo_dand4_1 it is the mean of
  the two kinds of cycle.
- Leakage is taken from one more copy of each cell for each state, alone, with its high inputs on a
  source of their own. vo_dand4_1 has 32 states (CLK, A, B, C and D), 16 precharging and 16
  evaluating, all weighed alike. In the 15 evaluating states where an input is low, the keeper
  alone holds the dynamic node high, and an initial condition of Y = 0 picks that state for the
  operating point. The kit's sg13g2_and4_1 has the 16 states of A to D in its Liberty, and vo_iso_1
  and sg13g2_and2_1 the four states of their two inputs. The bench fails if an output is not at the
  level of its state. The second figure adds the static power of the input pins (voltage times
  current), which is what a Liberty's leakage counts.
- The time step is at most 1 ps in every deck.

## What the comparison leaves out

- The clock. CLK of vo_dand4_1 drives 1.80 um of gate (the precharge PMOS and the foot), which its
  driver charges every cycle, and A drives 1.00 um. A of sg13g2_and4_1 drives 1.48 um, charged only
  when A moves. The ideal sources charge both, so neither energy figure counts its inputs.
- The domino gate needs its inputs to rise only while CLK is high and to move otherwise only while
  CLK is low, and its output returns low at every precharge. The CLK->Y fall has no counterpart in
  the kit cell. The kit's A->X fall is printed for reference.
- Noise margin, charge sharing and keeper strength of vo_dand4_1, and the clamp of vo_iso_1 in
  sleep, are the work of their own benches (dand4_noise and iso_clamp).
- Input capacitance, other loads and slews, the fast corner, mismatch, and the NWell-to-substrate
  diode, which neither extraction holds. "vo_dand4_1: record" (section Evaluate speed) compares
  CLK->Y and A->Y with the kit's A->X on the schematic at one point of the kit's Liberty tables.

## Second simulation: the kit cells against the kit's Liberty

tests/test_kit_compare.py (`test_kit_and_gate_a_to_x_matches_the_kits_liberty`) runs each kit cell
alone, from the kit's netlist, at one point of its A->X tables in
sg13g2_stdcell_typ_1p20V_25C.lib, with an input transition of 0.0186 ns read as 20% to 80% (a
straight ramp of 0.031 ns from 0 to 100%). The test requires agreement within 10%. The points are
chosen where the two edges differ by more than twice that (56% for sg13g2_and4_1 at 0.039 pF, 24% for
sg13g2_and2_1 at 0.3 pF), so a swapped edge fails, which was tried for both cells.

| A->X at 0.0186 ns | simulated (ns) | Liberty (ns) | difference |
|---|---|---|---|
| sg13g2_and4_1 rise, 0.039 pF | 0.2421 | 0.2422 | -0.1% |
| sg13g2_and4_1 fall, 0.039 pF | 0.1537 | 0.1554 | -1.1% |
| sg13g2_and2_1 rise, 0.3 pF | 0.8942 | 0.9014 | -0.8% |
| sg13g2_and2_1 fall, 0.3 pF | 0.7158 | 0.7266 | -1.5% |

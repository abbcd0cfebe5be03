# vo_dff_1 against the kit's sg13g2_dfrbpq_1

The command bench `kit_dff` (`python3 benches/kit_compare.py kit_dff`, decks benches/kit_dff.sp and
benches/kit_dff_leak.sp) simulates Volga's vo_dff_1 and the kit's sg13g2_dfrbpq_1 side by side at
each signed-off corner. The kit cell has an asynchronous reset, held inactive (RESET_B high). Both
cells are signoff's Magic extractions: `make` runs `signoff extract signoff/volga.toml sg13g2_inv_2
sg13g2_dfrbpq_1` before the sign-off run, and the bench reads build/extracted/sg13g2_dfrbpq_1.spice.
The same script runs the inverter comparison ("vo_inv_2 against the kit's sg13g2_inv_2").

## The run

Figures from `HOME=$(mktemp -d) bash .ci/run` on a clean clone of main at commit d379dac,
2026-12-22 (signoff 1.6c, ngspice-45), read from build/signoff/volga/spec/values.csv. Each is a
stretch row of signoff/volga.toml (kit_dff_*), printed with no limit.

| figure | typ_1p20V_25C vo_dff_1 | typ sg13g2_dfrbpq_1 | slow_1p08V_125C vo_dff_1 | slow sg13g2_dfrbpq_1 |
|---|---|---|---|---|
| area (um2) | 41.13 | 48.99 | 41.13 | 48.99 |
| CLK->Q, Q rising (ps) | 180.97 | 166.11 | 282.21 | 258.24 |
| CLK->Q, Q falling (ps) | 188.04 | 172.27 | 296.74 | 273.06 |
| energy per clock cycle, less leakage (fJ) | 63.38 | 62.74 | 50.82 | 50.37 |
| leakage, VDD, mean of eight states (pW) | 402.1 | 437.2 | 2216 | 2470 |
| leakage with the input pins (pW) | 419.9 | 487.6 | 2219 | 2479 |

Against the kit cell, vo_dff_1 is 8.9% (rise) and 9.2% (fall) slower at typ_1p20V_25C and 9.3% and
8.7% slower at slow_1p08V_125C. It takes 1.0% and 0.9% more energy per cycle, and leaks 8.0% and
10.3% less from VDD (13.9% and 10.5% less with the input pins). It covers 16% less area.

## The stimulus

- CLK is an ideal 40 ps ramp with a 2 ns period. D moves 0.5 ns after each rising edge, which leaves
  1.5 ns of setup and 0.5 ns of hold, and toggles every cycle, so Q toggles every cycle too.
- The first rising edge loads a known 0 and the second a 1. Both are discarded. CLK->Q is taken on
  the third edge (Q falls) and the fourth (Q rises), from 50% of CLK to 50% of Q.
- Each Q drives four inputs of the kit's sg13g2_inv_1, the same load for both cells. That inverter
  has the devices of both cells' output stage (1.12/0.74 um), so the load is the output stage's FO4.
- The cell under test has a supply of its own. Its charge over the two measured cycles times vdd,
  halved, less leakage times the period, is the energy per cycle.
- Leakage is taken from eight more copies of each cell, one for each state of CLK, D and Q that the
  kit's Liberty lists with RESET_B high. The latches are set by initial conditions and released at
  time 0, since a state reached by clock edges settles over microseconds and would read as leakage.
  The bench fails if a copy is not in its state. The second figure adds the static power of the
  input pins (voltage times current), which is what a Liberty's leakage counts.
- The time step is at most 1 ps in every deck.

## What the comparison leaves out

- The reset of the kit cell costs it 8 transistors of its 32 and part of its area, so the area
  figure flatters vo_dff_1.
- Setup, hold, input capacitance, other loads and slews, the fast corner and mismatch. The Liberty
  of vo_dff_1 comes with the characteriser (step 3 of the order of work in "Volga architecture",
  section 13).
- The NWell-to-substrate diode, which neither extraction holds.

## Second simulation: the kit flip-flop against the kit's Liberty

tests/test_kit_compare.py (`test_kit_flop_clk_to_q_matches_the_kits_liberty`) runs
sg13g2_dfrbpq_1 alone, from the kit's netlist, at one point of its CLK->Q tables in
sg13g2_stdcell_typ_1p20V_25C.lib: a clock transition of 0.0186 ns into 0.3 pF, the point where the two
edges differ most (20%). The test requires agreement within 8%, so a swapped edge or a doubled load
fails; both were tried.

| at 0.0186 ns, 0.3 pF | simulated | Liberty | difference |
|---|---|---|---|
| Q rising (ns) | 0.9736 | 0.9873 | -1.4% |
| Q falling (ns) | 0.8023 | 0.8200 | -2.2% |

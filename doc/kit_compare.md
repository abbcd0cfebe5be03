# vo_inv_2 against the kit's sg13g2_inv_2

The command bench `kit_inv` (`python3 benches/kit_compare.py kit_inv`, deck benches/kit_inv.sp) simulates Volga's vo_inv_2
and the kit's sg13g2_inv_2 side by side at each signed-off corner. It measures FO4 delay, switching
energy into the FO4 load, and leakage. Both cells cover 7.2576 um2. vo_inv_2 is 1.44 x 5.04 um in
build/lef, with one finger each of sg13_lv_pmos W = 1.94 um and sg13_lv_nmos W = 1.30 um.
sg13g2_inv_2 is 1.92 x 3.78 um in the kit's LEF, with two fingers and W = 2.24 and 1.48 um in all.
L is 0.13 um in both.

## The run

The bench is in signoff/volga.toml with three stretch rows (kit_inv_fo4, kit_inv_energy and
kit_inv_leak), which are printed with no limit and gate nothing. Both cells are signoff's Magic
extractions. `make` runs `signoff extract signoff/volga.toml sg13g2_inv_2 sg13g2_dfrbpq_1` before the sign-off run,
and the bench reads build/extracted/sg13g2_inv_2.spice (`--kit-netlist`). A missing file fails the
bench. The figures below are from `bash .ci/run` with an empty HOME on a clean clone of main,
2026-12-22 (signoff 1.6c, ngspice-45), read from the output of the bench in
build/signoff/volga/spec/kit_inv/.

| figure | typ_1p20V_25C vo_inv_2 | typ sg13g2_inv_2 | slow_1p08V_125C vo_inv_2 | slow sg13g2_inv_2 |
|---|---|---|---|---|
| FO4 delay, mean of both edges (ps) | 59.27 | 60.88 | 92.86 | 95.53 |
| output rise / fall (ps) | 55.89 / 62.66 | 57.39 / 64.36 | 88.14 / 97.58 | 90.61 / 100.45 |
| energy per input cycle into FO4, less leakage (fJ) | 35.17 | 40.45 | 27.64 | 31.70 |
| leakage, VDD only, mean of A = 0 and 1 (pW) | 78.64 | 91.51 | 541.1 | 602.5 |
| leakage with the input pin's gate leakage (pW) | 102.8 | 116.0 | 545.4 | 606.8 |

With both cells extracted, vo_inv_2 differs from the kit cell by -2.6% (typ) and -2.8% (slow) in
FO4 delay, by -13.1% and -12.8% in energy and by -14.1% and -10.2% in VDD leakage (figures
fo4_vs_kit_pct, energy_vs_kit_pct and leak_vs_kit_pct). vo_inv_2 is therefore faster, takes less
energy and leaks less. Halving the time step from 1 ps to 0.5 ps moved no delay by
more than 0.003 ps (scratch run, same day).

## The stimulus

Each cell is driven from one ideal 40 ps ramp through an inverter of the same kind, which also drives
three more of that kind, so that the input edge of the cell is an FO4 edge. The cell loads four
inputs of the same kind (outputs open). The cell under test has a separate supply, and its charge
over the second period (2 ns, both edges) times vdd, less leakage times the period, is the energy.
Delays are measured from 50% to 50% of vdd. Leakage is taken from two more copies of each cell alone,
with the input at 0 and at vdd. The VDD figure is the static VDD current times vdd. The second
leakage figure adds the power that the input pin draws at A = 1 (gate leakage times vdd), which is
what the cell_leakage_power of a Liberty file counts.

## Differences between the cells

- Both cells are Magic extractions of their GDS, made by the same flow. The layout of the kit cell is
  the kit's, so its two fingers and wiring are as drawn there.
- FO4 loads each cell with cells of the same kind. The input of the kit cell is wider (3.72 um of
  gate against 3.24 um), so its load and its energy are larger in proportion. This is what FO4
  means, not a like load.
- Left out: drive at other loads and slews (the Liberty tables), output slew, input capacitance, the
  fast corner, mismatch, the NWell-to-substrate diode (in neither netlist), and area other than the
  two LEF sizes.

### Why the kit cell is compared as extracted

Run without `--kit-netlist`, the bench takes the kit cell from the kit's SPICE netlist
(sg13g2_stdcell.spice, copied out of $PDK_ROOT at run time). That netlist has junction areas but no
wiring capacitance, and it uses the default `pre_layout=1` of the device models, which in the kit's
sg13g2_moslv_parm.lib lengthens the gate overlap (`lov`, `dlq`) as an allowance for layout. Scratch
runs of that form (signoff sim on a scratch configuration, same day) gave the kit cell slower than
its extraction.

| sg13g2_inv_2 | kit netlist typ | extracted typ | change | kit netlist slow | extracted slow | change |
|---|---|---|---|---|---|---|
| FO4 delay (ps) | 67.26 | 60.88 | -9.5% | 103.36 | 95.53 | -7.6% |
| energy (fJ) | 44.33 | 40.45 | -8.8% | 34.09 | 31.70 | -7.0% |
| leakage, VDD (pW) | 94.47 | 91.51 | -3.1% | 603.5 | 602.5 | -0.2% |

At typ, runs of the same script on edited copies of the kit cell (outside the repository, same day,
not through signoff) split the FO4 change. The kit netlist with `pre_layout=0` gives 45.85 ps (from
67.26 ps), the two single-finger devices of the extraction without its wiring give 53.55 ps, and
with the 1.4 fF of wiring that Magic extracts the delay is 60.88 ps. For this cell the allowance of
`pre_layout=1` in the netlist is larger than the parasitics that the extraction finds.

## Second simulation: the kit cell against the kit's Liberty

tests/test_kit_compare.py (`test_kit_inverter_delay_and_leakage_match_the_kits_liberty`) runs the kit cell
alone, from its own netlist, at one point of cell_rise and cell_fall of sg13g2_inv_2 in
libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (tt, 1.2 V, 25 C). The input transition
of 0.0186 ns is read as 20% to 80% with slew_derate 1, which gives a straight ramp of 0.031 ns from 0
to 100%, and the load is a lumped 0.36 pF. The test requires agreement within 10%. The two edges
differ there by 24%, so a swapped edge fails. A swapped edge, a doubled load and swapped leakage
states were each tried and fail.

| at 0.0186 ns, 0.36 pF | simulated | Liberty | difference |
|---|---|---|---|
| cell_rise (ns) | 0.5122 | 0.5178 | -1.1% |
| cell_fall (ns) | 0.4103 | 0.4174 | -1.7% |
| leakage, A = 0, every pin (pW) | 80.7 | 87.1 | -7.3% |
| leakage, A = 1, every pin (pW) | 159.7 | 164.8 | -3.1% |
| cell_leakage_power, mean (pW) | 120.2 | 126.0 | -4.5% |

The Liberty leakage (unit 1 pW) counts the input pin. At A = 1 the gate leaks 51.5 pW from the
input, and the VDD current alone (108.2 pW) would be 34% short. At lighter loads and slower ramps
the straight ramp gives delays up to 13% shorter than the Liberty (0.0966 ns, 0.0468 pF: -9.8% rise,
-12.8% fall), because the input waveform of a characteriser is not a straight line. The point of the
test is one where the load sets the delay. At the slow corner the Liberty gives 612.9 pW of leakage
and the kit cell of the bench 608.2 pW with the input pin (not a test, read from the run above).

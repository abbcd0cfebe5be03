# tests/cases/kit_dff

- kit_dff.typ_1p20V_25C.log and kit_dff_leak.typ_1p20V_25C.log: the ngspice logs of
  benches/kit_dff.sp and benches/kit_dff_leak.sp at typ_1p20V_25C, as benches/kit_compare.py kept
  them in the run folder, from `signoff sim CONFIG kit_dff --schematic` on a scratch configuration
  that held the library of signoff/volga.toml with vo_dff_1 added and the kit_dff bench, 2026-12-22:
  vo_dff_1 from its schematic (no layout yet), sg13g2_dfrbpq_1 as signoff extracts it.
  tests/test_kit_compare.py reads them as good logs, and removes or garbles one of their lines for
  the failure cases.
- liberty.sp: the kit's sg13g2_dfrbpq_1 alone, RESET_B high, at one point of its Liberty tables
  (CLK transition and Q load). The test gives it the clock ramp, the load and the delay threshold in
  its header, and holds the CLK->Q rise and fall that it prints to the Liberty's.

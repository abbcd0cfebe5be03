# tests/cases/kit_dand4

- kit_dand4.typ_1p20V_25C.log and kit_dand4_leak.typ_1p20V_25C.log: the ngspice logs of
  benches/kit_dand4.sp and benches/kit_dand4_leak.sp at typ_1p20V_25C, as benches/kit_compare.py
  kept them in the run folder, from `signoff sim signoff/volga.toml kit_dand4 --corner
  typ_1p20V_25C,slow_1p08V_125C` on the working tree of 2026-12-23 (signoff 1.6c, ngspice-45):
  vo_dand4_1 and sg13g2_and4_1 both extracted by signoff, the layout of vo_dand4_1 from
  build/gds/vo_dand4_1.gds of 03:44 UTC, the kit cell by `signoff extract signoff/volga.toml
  sg13g2_and4_1`. tests/test_kit_compare.py reads them as good logs, and removes or garbles one of
  their lines for the failure cases.
- liberty.sp: the kit's sg13g2_and4_1 alone, B, C and D high, at one point of its Liberty tables (A
  transition and X load). The test gives it the ramp, the load and the delay threshold in its
  header, and holds the A->X rise and fall that it prints to the Liberty's.

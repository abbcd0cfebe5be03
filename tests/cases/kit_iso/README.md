# tests/cases/kit_iso

- kit_iso.typ_1p20V_25C.log: the ngspice log of benches/kit_iso.sp at typ_1p20V_25C, as
  benches/kit_compare.py kept it in the run folder, from `signoff sim signoff/volga.toml kit_iso
  --corner typ_1p20V_25C,slow_1p08V_125C` on the working tree of 2026-12-23 (signoff 1.6c,
  ngspice-45): vo_iso_1 and sg13g2_and2_1 both extracted by signoff, the layout of vo_iso_1 from
  build/gds/vo_iso_1.gds of 03:00 UTC, the kit cell by `signoff extract signoff/volga.toml
  sg13g2_and2_1`. tests/test_kit_compare.py reads it as a good log, and removes or garbles one of
  its lines for the failure cases.
- liberty.sp: the kit's sg13g2_and2_1 alone, B high, at one point of its Liberty tables (A
  transition and X load). The test gives it the ramp, the load and the delay threshold in its
  header, and holds the A->X rise and fall that it prints to the Liberty's.

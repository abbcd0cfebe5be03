# tests/cases/kit_inv

- kit_inv.typ_1p20V_25C.log: the ngspice log of benches/kit_inv.sp at typ_1p20V_25C, as
  benches/kit_compare.py kept it (kit_inv.log in the run folder), from `signoff sim CONFIG kit_inv`
  on a scratch configuration that held the library of signoff/volga.toml and the kit_inv bench as
  that file names it (vo_inv_2 and sg13g2_inv_2 both extracted by signoff), 2026-12-22.
  tests/test_kit_compare.py reads it as a good log, and removes or garbles one of its lines for the
  failure cases.
- liberty.sp: the kit's sg13g2_inv_2 alone at one point of its Liberty tables. The test gives it the
  ramp, the load and the delay threshold in its header, and holds the delays and leakage that it
  prints to the Liberty's.

# Switch bench (vo_fsw_8)

The bench `fsw` (deck benches/fsw.sp, post script benches/fsw.py) holds two copies of vo_fsw_8, each
alone between its own VGND node and VSS, and solves one DC operating point. One copy is in active
(SLEEP = PARK = 1) with 100 uA into VGND, the other in retention sleep (SLEEP = PARK = 0) with 10 nA.
The figures are VGND in % of vdd. The limits are those of the specification's rows fsw_active (at
most 10) and fsw_sleep (8 to 60).

## Results

| run | corner | vgnd_active_pct | vgnd_sleep_pct |
|---|---|---|---|
| `signoff sim signoff/volga.toml fsw --schematic --corner typ_1p20V_25C` | typ_1p20V_25C | 2.3218 (27.9 mV) | 40.144 (482 mV) |
| `signoff sim signoff/volga.toml fsw --schematic --corner slow_1p08V_125C` | slow_1p08V_125C | 5.953 (64.3 mV) | 36.248 (391 mV) |
| `signoff sim signoff/volga.toml fsw --corner typ_1p20V_25C` (Magic extraction) | typ_1p20V_25C | 2.3218 | 40.144 |
| `signoff sim signoff/volga.toml fsw --corner slow_1p08V_125C` (Magic extraction) | slow_1p08V_125C | 5.953 | 36.248 |

The runs used vo_fsw_8 as drawn at the time, with a footer of sg13_hv_nmos 16 um / 0.45 um in 8
fingers and a Parker of sg13_hv_pmos 0.70 um / 0.40 um.

The extracted and schematic levels agree in every printed digit. Both are DC points, where the extracted
capacitances play no part, and the extraction has the devices of the schematic (eight footer fingers
of 2 um for ng = 8, w = 16 um).

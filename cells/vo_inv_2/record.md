# vo_inv_2: record

Y = !A on VSS (Volga architecture, section 2): the victim chain's inverter and the always-on logic.
3 sites, 1.44 x 5.04 um = 7.2576 um2, the same area as the kit's sg13g2_inv_2 (1.92 x 3.78 um).

| device | model | L (um) | W (um) | fingers |
|---|---|---|---|---|
| MP0 | sg13_lv_pmos | 0.13 | 1.94 | 1 |
| MN0 | sg13_lv_nmos | 0.13 | 1.30 | 1 |

## Why these sizes

- Thin oxide at the minimum length: the cell is on VSS and always on, so drive counts, not
  leakage (the device survey table of Volga architecture, section 1: 379 against 45 uA/um for
  sg13_lv_nmos against sg13_hv_nmos).
- One finger each, as tall as the template allows: the NMOS Activ from y = 0.46 (its drain contacts
  keep M1.b from the VSS rail) to 1.76, under N_TOP_LV (2.21, NW.d below the NWell); the PMOS from
  P_BOT_LV (2.83, NW.c inside the NWell) to 4.77, its drain contacts above 4.57 left out to keep M1.b
  from the VDD rail. The 5.04 um row is tall enough for one finger of nearly the kit cell's total
  width, so the cell needs no second finger and fits the kit cell's area in 3 sites.
- P/N width ratio 1.49 (the kit cell's is 1.51).
- The kit cell has 2.24/1.48 um in two fingers; ours has 0.87 times that width, and so a smaller input
  (3.24 against 3.72 um of gate).

## Layout

The two devices stand in one column of gates, the NMOS below the NWell edge at y = 2.52 and the PMOS
above it. The sources run on Metal1 into the rails, the drain columns are joined by one Metal1 column
as Y, and the gates are joined by poly to a contact for A at x = 0.24, y = 2.34, between the device
bands. The Activ starts at x = 0.315, which keeps N_EDGE and P_EDGE from the left edge and leaves room
for the A pin column.

```
    y 5.04 ===================== VDD =====================
             | S col  |gate|  D col (Y)     |
             |  MP0 sg13_lv_pmos            |  P+ from P_BOT_LV
    y 2.52 - - - - - - | - - -  +------+ - - - NWell - -
            [A] poly --+        |  Y   |   A on Metal1 over (0.48, 2.52)
                       |        +------+   Y on Metal1 at (0.96, 2.52)
             |  MN0 sg13_lv_nmos            |  N+ below N_TOP_LV
    y 0    ===================== VSS =====================
             x: 0   A   S  G  D  Y  1.44
```

Each pin covers the Metal1 track line y = 2.52 and a Metal2 track of the router's grid (x = 0.48 k
from the cell's left edge), with room for a Via1 inside it (tests/test_pin_access.py).

| pin | layer | over | Metal2 track |
|---|---|---|---|
| A | Metal1 | the poly contact at x = 0.24, reaching over the track | x = 0.48 |
| Y | Metal1 | the drain column, with a pad on the track line | x = 0.96 |

## Against the kit cell

Bench `kit_inv` (both cells as signoff's Magic extracts them), from `HOME=$(mktemp -d) bash .ci/run`
on a clean clone of main, 2026-12-22: FO4 delay 59.27 against 60.88 ps (typ_1p20V_25C) and 92.86
against 95.53 ps (slow_1p08V_125C); energy per input cycle into FO4 35.17 against 40.45 fJ and 27.64
against 31.70 fJ; VDD leakage 78.6 against 91.5 pW and 541 against 602 pW. The run is described in
"vo_inv_2 against the kit's sg13g2_inv_2", section "The run", and what the comparison leaves out in
section "Differences between the cells" of the same document.

Liberty tables and arcs are not yet measured. They come from the characteriser, step 3 of the order
of work in "Volga architecture", section 13.

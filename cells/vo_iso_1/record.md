# vo_iso_1: record

X = A & SLEEP on VSS (Volga architecture, section 2): the isolation cell between a gated output and
always-on logic. It is a NAND of A and SLEEP followed by an output inverter. The NMOS of SLEEP lies in
series below the NMOS of A, with its source on VSS. In sleep (SLEEP = 0) a gated 0 at A sits at VGND,
up to 60% of vdd. The NMOS of SLEEP is then off, so A at a middle level draws no current through the
NAND's NMOS stack, and the PMOS of SLEEP holds the NAND output high, so X = 0. The cell has no VGND pin
and keeps the footprint of the VGND strip free of Metal2 and Via1.

5 sites, 2.40 x 5.04 um = 12.096 um2. The kit's sg13g2_and2_1 is 2.40 x 3.78 um = 9.072 um2. The width
is the same, and the taller row makes the cell 1.33 times the kit cell's area.

| port | direction | function |
|---|---|---|
| A | input | the gated signal |
| SLEEP | input | the domain's SLEEP net, 0 in sleep and deep sleep |
| X | output | A & SLEEP |
| VDD | supply | |
| VSS | ground | every NMOS source |

| device | model | L (um) | W (um) | fingers | nodes (D G S) |
|---|---|---|---|---|---|
| MPA | sg13_lv_pmos | 0.13 | 0.84 | 1 | nand A VDD |
| MPS | sg13_lv_pmos | 0.13 | 0.84 | 1 | nand SLEEP VDD |
| MNA | sg13_lv_nmos | 0.13 | 0.64 | 1 | nand A n1 |
| MNS | sg13_lv_nmos | 0.13 | 0.64 | 1 | n1 SLEEP VSS |
| MPX | sg13_lv_pmos | 0.13 | 1.12 | 1 | X nand VDD |
| MNX | sg13_lv_nmos | 0.13 | 0.74 | 1 | X nand VSS |

## Why these sizes

- The widths are those of the kit's sg13g2_and2_1 (NAND 0.84 and 0.64 um, output inverter 1.12 and
  0.74 um), so that X has the kit cell's drive strength 1 and A and SLEEP its input capacitance. The
  kit cell's own stack has the same order, with B on the NMOS at VSS.
- Thin oxide at the minimum length, as in vo_inv_2. The cell is on VSS and always on, and the clamp
  does not rely on a high threshold: with SLEEP = 0 the current through the stack is the subthreshold
  current of an off MNS, whatever A is.
- One finger each. The widths fit the row's device bands with room to spare, so the cell takes the
  fewest sites that its four diffusion nodes allow.

## Layout

The six devices stand in one strip of three gate columns (A, SLEEP, nand) over four diffusion nodes at
x = 0.39, 0.90, 1.41 and 1.92 um. The NMOS Activ starts at y = 0.40 and the PMOS Activ hangs from
y = 4.64. MNA and MNS share the node n1, which has no contact. The NMOS drain of nand (x = 0.39) and the
PMOS drains of nand (x = 0.90) are joined by a Metal1 line at y = 1.36, which runs on to the contact of
the output gate on a poly jog left of the X column. The contacts of A and SLEEP sit on poly jogs left
and right of the PMOS nand column, on the Metal1 track line y = 2.10.

```
    y 5.04 ========================= VDD =========================
              VDD  |A|  nand  |S|  VDD  |nand|  X      P+ hangs from 4.64
    y 2.10   [A]  -+          +-[SLEEP]          [X]    pins on the track line
    y 1.36    nand ------------------------ o           nand to the output gate
              nand |A|  n1    |S|  VSS  |nand|  X      N+ from 0.40
    y 0    ========================= VSS =========================
         x:   0.39      0.90       1.41         1.92
```

Each pin covers the track line y = 2.10 and a Metal2 track of the router's grid (x = 0.48 k from the
cell's left edge), with room for a Via1 inside it (tests/test_pin_access.py).

| pin | layer | over | Metal2 track |
|---|---|---|---|
| A | Metal1 | the poly contact at x = 0.48 | x = 0.48 |
| SLEEP | Metal1 | the poly contact at x = 1.24, reaching right over the track | x = 1.44 |
| X | Metal1 | the drain column, with a pad on the track line | x = 1.92 |

The cell has no Metal2 or Via1 (tests/test_vgnd_footprint.py).

## Clamp (bench iso_clamp)

The bench holds SLEEP at 0 and sweeps A from 0 to 70% of vdd in steps of 1% of vdd (a DC sweep, so
there is no time step). leak_ratio is the VDD current at A = 60% of vdd over that at A = 0, at most 2
by the row `iso_clamp`. X stays within 0.0001% of vdd of VSS at A = 60% of vdd at every corner.

Runs: `signoff sim signoff/volga.toml iso_clamp -j 2` after `signoff extract signoff/volga.toml
vo_iso_1` (extracted), and the same with `--schematic`, working tree on 2026-12-23, 2 cores, one
ngspice thread a run.

| corner | netlist | VDD current, A = 0 (pA) | VDD current, A = 60% of vdd (pA) | leak_ratio |
|---|---|---|---|---|
| typ_1p20V_25C | extracted | 90.72 | 85.20 | 0.939 |
| slow_1p08V_125C | extracted | 471.2 | 508.0 | 1.078 |
| fast_1p32V_m40C | extracted | 180.9 | 150.2 | 0.831 |
| typ_1p20V_25C | schematic | 95.35 | 88.03 | 0.923 |
| slow_1p08V_125C | schematic | 472.9 | 509.2 | 1.077 |
| fast_1p32V_m40C | schematic | 194.0 | 158.2 | 0.816 |

Most of the current is the off output PMOS and gate tunnelling. A ratio below 1 comes from gate
current at A = 0. A one-off operating point of the schematic at typ_1p20V_25C, with a separate source
on A (ngspice -b, one thread, not kept in the repository), put 13.5 pA of the 95.3 pA through the gates
of MPA and MNA into A's driver at A = 0, and 0.6 pA at 60% of vdd. At that corner the fall is larger
than the rise of the current through the stack (about 6 pA).

## Second simulation

tests/test_iso_clamp.py runs an operating point (.op) of the same extracted netlist under the bench
run's own header, with one instance at A = 0 and one at A = 60% of vdd, each on its own VDD source. It
holds both currents and the ratio to the bench's within 5%, which a factor of 2 would break. Run with
`signoff run signoff/volga.toml --only spec -j 2` (whose iso_clamp figures equal the extracted ones
above), then `pytest tests/test_iso_clamp.py`, working tree on 2026-12-23, one core:

| corner | VDD current, A = 0 (pA) | VDD current, A = 60% of vdd (pA) | leak_ratio |
|---|---|---|---|
| typ_1p20V_25C | 90.72 | 85.21 | 0.939 |
| slow_1p08V_125C | 471.2 | 508.0 | 1.078 |
| fast_1p32V_m40C | 180.9 | 150.2 | 0.831 |

Liberty tables and arcs come from `volga views`.

# vo_fsw_8: record

The 8-finger footer with Parker of Volga architecture, section 2: footer MF (drain VGND, gate SLEEP,
source and body VSS) and Parker MP (source VGND, gate PARK, drain VSS, body VGND on its own NWell
island). Ports in this order: SLEEP PARK VGND VDD VSS. These are the starting sizes; the sizing loop
(architecture section 8) may move them later.

| device | model | L (um) | W (um) | fingers | why |
|---|---|---|---|---|---|
| MF | sg13_hv_nmos | 0.45 | 16.0 (2.0 a finger) | 8 | off-current; VGND in active 5.95% of vdd at ss |
| MP | sg13_hv_pmos | 0.40 | 0.70 | 1 | VGND in sleep 36 to 40% of vdd, centred in the 8 to 60% band |

## Device type and length

Both devices are thick-oxide, at the kit's minimum lengths (Gat.a3 0.45 um for the NMOS, Gat.a4
0.40 um for the PMOS; "SG13G2 Layout Rules", section 5.8). The device survey table of Volga
architecture, section 1 gives Ioff 0.003 nA/um for sg13_hv_nmos (L 0.45) against 0.43 nA/um for
sg13_lv_nmos (L 0.13), and 0.006 against 0.71 nA/um for the PMOS: a switch exists to cut leakage in
sleep, and the thin-oxide one leaks about 140 times more. The price is drive, 45 against 379 uA/um
(same table), paid in footer width.

Run S3 (below) measured the same contrast on this footer (W 16 um, ng 8, gate 0, drain at vdd):
sg13_hv_nmos 0.62 pA at tt 1.2 V 25 C and 66.7 pA at ss 1.08 V 125 C; sg13_lv_nmos (L 0.13) 469 pA
and 3.57 nA: at ss, with vdd across it, the thin-oxide footer alone passes a third of the 10 nA
that the sleep criterion loads VGND with.

## Footer finger width

Criterion (spec row fsw_active, architecture section 11): VGND at most 10% of vdd with 100 uA into
VGND in active (SLEEP = PARK = vdd), at the slow corner (ss, 1.08 V, 125 C).

Run S1, footer finger width swept with ng = 8 (MP present and off):

| finger W (um) | VGND at ss 1.08 V 125 C | % of vdd |
|---|---|---|
| 1.0 | 169.6 mV | 15.71 |
| 1.5 | 92.5 mV | 8.57 |
| 1.75 | 75.8 mV | 7.02 |
| 2.0 | 64.3 mV | 5.95 |
| 2.5 | 49.3 mV | 4.57 |
| 3.0 | 40.2 mV | 3.72 |

Chosen: 2.0 um a finger. 1.5 um passes by only 1.4 points, and signoff scores the row on its own
extraction (design review R5 asks for a guard band); 2.0 um leaves 4 points. Finger width costs no
area here: the cell's width is set by the finger count and the island, and a single row of fingers
of up to about 3 um fits between ThickGateOx's edge margin and NW.d1 from the top NWell strip. Wider
fingers add SLEEP capacitance (wake-up), which the sizing loop weighs. At tt 1.2 V 25 C the same
footer holds VGND at 27.9 mV (2.32%). In park (SLEEP = 1, PARK = 0) VGND is the same as in active:
at 28 to 64 mV the Parker's source-gate voltage is far under its threshold, so it adds nothing.

## Parker width

Criterion (spec row fsw_sleep): with 10 nA into VGND in retention sleep (SLEEP = PARK = 0), VGND
between 8% and 60% of vdd at both corners.

Run S2, Parker W swept (L 0.40, footer 8 x 2.0 um, off):

| MP W (um) | tt 1.2 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| 0.6 | 485.1 mV, 40.42% | 397.8 mV, 36.83% |
| 0.7 | 481.7 mV, 40.14% | 391.5 mV, 36.25% |
| 0.8 | 478.5 mV, 39.87% | 385.8 mV, 35.72% |
| 0.86 | 476.6 mV, 39.72% | 382.6 mV, 35.42% |

With the footer at 1.5 um fingers the wider sweep gave 41.0% (W 0.3) to 36.4% (W 3.0) at tt and
38.9% to 29.9% at ss: VGND in sleep is set by the Parker's threshold, and moves little with W (the
Parker holds VGND near |Vtp|, architecture section 2). Every width tried passes: the highest figure,
41.0% (tt, W 0.3), is 19 points under the 60% line; the lowest, 29.9% (ss, W 3.0), 22 points over
the 8% line. Chosen: 0.70 um, near the widest that fits the island (below: one finger, W at most
0.72 um), which lowers the tt figure, the nearer one to its line, a little. The band is wide
against the load: with W 0.8 the same run at 1 nA and 100 nA gave 32.6% and 48.1% at tt, 24.1% and
48.0% at ss.

Run S2 also tried thin-oxide devices in the switch: an sg13_lv_nmos footer (L 0.13) leaves VGND in
sleep where the Parker sets it (39.8% tt, 34.8% ss) but leaks as in S3; an sg13_lv_pmos Parker
(L 0.13, W 0.8) holds VGND lower, 21.4% (tt) and 19.6% (ss).

## The figures of the drawn cell

Run S4: the same decks on the cell's netlists, vo_fsw_8 alone between VGND and VSS as in the fsw
bench, .op, both modes in one deck.

| netlist | tt active | tt sleep | ss active | ss sleep |
|---|---|---|---|---|
| schematic export (build/netlist) | 27.86 mV, 2.32% | 481.7 mV, 40.14% | 64.29 mV, 5.95% | 391.5 mV, 36.25% |
| `signoff extract` (wiring capacitance) | 27.86 mV, 2.32% | 481.7 mV, 40.14% | 64.29 mV, 5.95% | 391.5 mV, 36.25% |
| `signoff extract`, parasitics = "rc" | 28.33 mV, 2.36% | 481.7 mV, 40.14% | 64.78 mV, 6.00% | 391.5 mV, 36.25% |

The wiring's resistance adds 0.05 points in active at ss.

## Runs

All with ngspice-45, the kit's PSP models ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models,
cornerMOShv.lib and cornerMOSlv.lib, sections mos_tt and mos_ss), psp103.osdi, `.op`, one ngspice
process for each point and `set num_threads=1`. S1 and S2 instantiate the schematic's two devices
directly:

```
* vo_fsw_8 sizing: VGND with 100u in active, ss 1.08 V 125 C
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.temp 125
VDD VDD 0 1.08
VSS VSS 0 0
VS SLEEP 0 1.08          (sleep: 0)
VP PARK 0 1.08           (sleep: 0)
IL VDD VGND 100u         (sleep: 10n)
XMF VGND SLEEP VSS VSS sg13_hv_nmos w=16.000u l=0.45u ng=8 m=1
XMP VSS PARK VGND VGND sg13_hv_pmos w=0.700u l=0.40u ng=1 m=1
.control
set num_threads=1
op
print v(vgnd)
.endc
.end
```

- S1: active, ss; finger width 1.0 to 3.0 um (W = 8 x finger); also tt for 1.5 to 3.0 um.
- S2: sleep, tt (1.2 V, 25 C) and ss; MP W 0.3 to 3.0 um; the load at 1 nA and 100 nA; the thin-oxide
  variants (model and L replaced in the two device lines).
- S3: MF alone, gate, source and body at 0, drain at vdd; the current in the drain source.
- S4: `.include` of the cell's netlist (the schematic export with its M lines as X, and signoff's
  extraction), `xact` in active with 100 uA and `xslp` in sleep with 10 nA, as benches/fsw.sp does.

## Layout

27 sites, 12.96 x 5.04 um, 65.32 um2 (signoff's lvs figure vo_fsw_8.area_um2 = 65.318). One row of
fingers; the width, left to right, with every term a rule or a template value (layout.py):
ISLAND_X_MARGIN 1.87, NW.c1 0.62, the Parker's Activ 1.08, Act.b 0.21, the ntap 0.30 (Cnt.a + 2
Cnt.c), NW.e1 0.62, NW.d1 0.62, the footer's Activ 6.94 (8 fingers), TGO.a 0.27, TGO_EDGE 0.43:
12.96 um, exactly 27 sites. Folding the fingers into two rows of 4 would put two rows of fingers and
their gate contacts between y = 0.95 and NW.d1 under the top strip (y 4.04, about 3.1 um): fingers
of at most about 1.3 um, on or over the 10% line at ss (run S1: 1.5 um gives 8.57%, 1.0 um 15.7%);
and the upper row's sources would have to cross the VGND strip on Metal2 to reach VSS.

The sketch shows the cell for N footer fingers, with the island at the left and the footer at the
right. The N+ Activ of the footer keeps NW.d1 ("SG13G2 Layout Rules", section 5.1) from the island,
from the top strip and from the VDD NWell of the right neighbour.

```
    y 5.04 ======================================== VDD ===  VDD NWell and pSD strips along the top
                                           SLEEP [==o=====o=== ... ===o==]  Metal1 track, gate contacts
                 +-- island: NWell on VGND --+          |G    |G          |G
      PARK [=============o G                 |     S  |  D  |  S  ...   |  S     MF: N fingers
                 |   D   MP   S   [ntap]     |     |     |     |          |  |     (sg13_hv_nmos)
                 |   sg13_hv_pmos            |     |     |     |          |  |
                 +---------------------------+     |     |     |          |  |
    y 0.84 ---------- VGND Metal2 strip, full width: Via1 from MP S, the ntap, every MF D ----
    y 0    ======================================== VSS ===  MP D and every MF S
           x: 0  ISLAND_X_MARGIN        island  NW.d1  footer Activ    TGO.a + TGO_EDGE  width
```

- ThickGateOx: one box over the cell but TGO_EDGE = TGO.e / 2 (0.43 um) along every edge, so that two
  abutting vo_fsw keep TGO.e (0.86) and any neighbour's thin Activ keeps TGO.b (0.27); the footer's
  Activ starts TGO_EDGE + Gat.c + TGO.c (the PCell's oxide below its Activ) above VSS.
- Island (NWell on VGND): x 1.87 to 4.70, y 0.92 to 2.86. ISLAND_X_MARGIN from both side edges;
  NW.b1 / 2 (0.90) above VSS, so that the island of a flipped vo_fsw below keeps NW.b1; its top NW.b1
  under the VDD NWell strip below. Its tie is N+ Activ with one contact column beside the Parker,
  inside ThickGateOx, NW.e1 from the island's edge, drawn with devices.tie(), not the kit's ntap1.
- VDD NWell and pSD: no band. A strip of NWell from NWELL_TOP - NW.a (4.66) to NWELL_TOP and one of pSD
  from HEIGHT - pSD.a (4.73) to the top edge, full width. Without them, signoff's abutment check
  failed (build with fingers 1, 3, 8, 16 and vo_tap): "rows_5.04um/NW.a: KLayout: 2 of 'Min. NWell
  width = 0.62', first in vo_fsw_3 (9.12, 5.04) with vo_fsw_3 (9.12, 5.04) with vo_tap (0.96, 5.04)",
  with pSD.a and pSD.b at the same corner: a tap's NWell and a diagonal neighbour's, meeting at a
  corner of two vo_fsw, join through a 0.14 um neck. The strip costs the island 0.14 um of height
  (top 2.86, the template's ISLAND_TOP, against 3.00 under the flipped row's well alone), which limits a one-finger Parker to W 0.72 um.
- Routing: footer sources (even columns) on Metal1 to the VSS rail; drains (odd columns) on Metal1
  down to a Via1 each on the VGND strip (V1.a with V1.c / V1.c1 on Metal1 and M2.c / M2.c1 on Metal2,
  route.via1); one poly contact on each footer gate, joined by the SLEEP bar. The Parker's drain to
  VSS, its source and the ntap each by Via1 to VGND.
- Pins: VGND on Metal2, full width, y 0.69 to 0.99 (VGND_LO, VGND_HI), USE GROUND, INOUT, ABUTMENT.
  SLEEP: Metal1 bar over the footer's gate contacts (x 5.755 to 11.825, y 3.28 to 3.49). PARK:
  Metal1 bar (y 2.44 to 2.65) from x = 0.335, over Metal2 track 1 (x = 0.48), to the Parker's gate
  contact. Both bars are as tall as a Via1's Metal1 pad, so that a Via1 fits on every Metal2 track
  they cross (tests/test_pin_access.py). VDD and VSS:
  canvas.rails().

## Sign-off

`signoff run` with a scratch configuration (kind cells, kit ihp-sg13g2, cells vo_fsw_8 and vo_tap,
`tap = "vo_tap"`; without the tap key lvs finds an untied substrate and drc fails LU.b):
drc, lvs, lef, original, pex and abutment pass for vo_fsw_8. The built cells vo_fsw_1, vo_fsw_3 and
vo_fsw_16 (`volga build vo_fsw_N --fingers N`) pass the same checks.

Fault: tests/faults/parker_gate_to_drain.patch joins the Parker's gate to its drain (VSS) in the
layout; drc still passes and lvs fails: "in the layout, port PARK lacks 1 sg13_hv_pmos gate; in the
layout, port VSS also has 1 sg13_hv_pmos gate".

# Tap pitch

`volga pitch` gives the largest distance at which vo_tap may stand in a row so that every diffusion
of every drawn cell is within reach of a tie of its own well. The rules are LU.a (at most 20 um from
any P+ Activ in NWell to an NWell tie) and LU.b (at most 20 um from any N+ Activ in PWell to a
substrate tie), "SG13G2 Layout Rules", section 7.2.2. Both values are read from the kit's rule table
(volga.layout.rules), never typed in the code.

## Placement modelled

The placement is that of OpenROAD's `tapcell -distance D -tapcell_master vo_tap -endcap_master
vo_tap`. The Tapcell documentation says only that -distance is the distance between each tap cell in
the checkerboard. Its source (Tapcell::insertTapcells) and a run of the installed openroad on
ihp-sg13g2 rows show the placement in full: in each row a tap stands every 2D, the first at D in even
rows and at 2D in odd rows, so that neighbouring rows are offset by D. The first and last row get one
every D. An end cap stands at both ends of every row (the right one flipped), and a tap that would
overlap an end cap is left out. D is the largest multiple of the site width for which every point is
in reach.

    ...                                                              (the top row, like row 0, every D)
    row 3 (MX)  E . . . . . . . T . . . . . . . T . . . . . . . E    T: vo_tap, E: vo_tap as end cap
    row 2 (R0)  E . . . T . . . . . . . T . . . . . . . T . . . E    rows 2k and 2k+1 share VDD and
    row 1 (MX)  E . . . . . . . T . . . . . . . T . . . . . . . E    one NWell; rows 2k-1 and 2k
    row 0 (R0)  E . . . T . . . T . . . T . . . T . . . T . . . E    share VSS; the substrate is one
                |<- D ->|<- D ->|

Three scenes hold every case of a long row: the interior (taps 2D apart in the row, both neighbour
rows offset by D), the row start (end caps at x = 0, first taps at D and 2D) and the row end (the
last tap of a row left out for overlapping the end cap, so that its gap runs to 2D + w - site, with w
the tap's width).

## Reach

A point is out of reach when its Euclidean distance to the nearest tie of its own well exceeds the
limit. P+ Activ in the row's NWell reaches the NWell ties (Activ without pSD inside NWell) of its own
row and of the flipped row that shares its VDD rail. N+ Activ in PWell reaches the substrate ties
(Activ with pSD outside NWell) of every row. P+ Activ in an NWell island of a cell (a Parker's body
on VGND) reaches only that island's ties, inside the cell.

The model is stricter than the rule, or than a real placement, in these ways:

- A row cell's diffusion can lie anywhere along the row, since cells of any width fill the gaps, so
  only its height counts: every point of every P+ and N+ Activ at every x (gates included).
- Each tap, in every scene, stands in whichever of its two flips (N or FN, S or FS in MX rows) is
  farther from the point judged, so an asymmetric tap costs its worst.
- Distance is Euclidean, the metric in which the rule's space is measured. The kit's LU.b deck grows
  the ties by 40 octagonal steps of 0.5 um, which reaches 21.65 um on the diagonals, so the model is
  the stricter of the two. Within the straight NWell band of a row pair the straight line stays in
  the well, so it equals the in-well distance that the kit's LU.a check measures.
- The largest distance is found by branch and bound on the 1-Lipschitz distance field, to 0.1 nm. A
  point whose bound straddles the limit counts as out of reach.

## Not modelled

Rows cut by macros are not modelled; tapcell gives them a tap every D, which is no worse. Nor is the
in-well path past a cell whose VDD NWell is only a strip along its top edge (vo_fsw_N, NWell from
y = 4.66 um). The well stays in one piece through such a cell, but a straight line from a P+ point
beside it to a tie beyond it can leave the well, and the in-well path that the kit's LU.a check
measures bends up into the strip (up to about 4 um longer). The block's DRC with the kit's deck
(signoff's routed check) judges that case, and it stands on signoff/pending until the block exists.

## Inputs

The pure functions (`reach`, `pitch`) take a library of boxes. `read_library` reads one from the
built GDS (build/gds/CELL.gds) and `load_case` from a JSON file of synthetic boxes
(tests/cases/tappitch/).

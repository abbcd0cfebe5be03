# vo_fill_1: record

vo_fill_1 is one site of row fill. It carries the VDD and VSS rails and the row's VDD NWell and pSD
band, and no devices. Its only ports are VDD and VSS, and the rails are its pins.

1 site, 0.48 x 5.04 um = 2.4192 um2.

## Layout

```
    y 5.04 == VDD ==
           | NWell |   NWell past each side edge by NWELL_SIDE, so a lone fill meets NW.a
    y 2.52 - - - - -
           |       |
    y 0    == VSS ==
```

| shape | x (um) | y (um) | set by |
|---|---|---|---|
| NWell | -0.07 to 0.55 | 2.52 to 5.28 | NW.a, NW.e past the top edge |
| pSD band | 0 to 0.48 | 2.52 to 5.28 | past the top edge with the NWell |
| VSS rail (Metal1) | 0 to 0.48 | -0.24 to 0.24 | RAIL_W |
| VDD rail (Metal1) | 0 to 0.48 | 4.80 to 5.28 | RAIL_W |

The NWell stands NWELL_SIDE (0.07 um) past each side edge, half of what NW.a (0.62 um) lacks on one
site, so that a fill cell with no NWell beside it still meets NW.a. It stands NW.e (0.24 um) past the
top edge, as the VDD NWell of every cell does. NW.a and NW.e are in "SG13G2 Layout Rules", section
5.1.

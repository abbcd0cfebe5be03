# vo_tap: record

vo_tap ties the NWell to VDD and the substrate to VSS for rows of cells without ties. It holds an
N+ tie (ntap) in the VDD NWell under the VDD rail and a P+ tie (ptap) in a pSD band over the VSS
rail, each joined by Metal1 straight into its rail. It has no devices. The ties are wires in LVS, so
the schematic holds only the ports VDD and VSS. The tap pitch that LU.a and LU.b allow ("SG13G2
Layout Rules", section 7.2) is given by `volga pitch` from the built cells.

2 sites, 0.96 x 5.04 um = 4.8384 um2.

## Layout

```
    y 5.04 ======= VDD =======
           |~~ pSD strip ~~|    pSD.a wide, joining the neighbours' pSD bands to the flipped row's
           |  [ ntap N+ ]  |    N+ Activ in the NWell, NW.e inside it, pSD.d from every pSD
    y 2.52 - - NWell - - - -
           |               |
           |  [ ptap P+ ]  |    P+ Activ in a pSD band that reaches both side edges
    y 0    ======= VSS =======
```

Each tie is Activ 0.54 um high with one row of contacts, drawn with devices.tie(). The cell is two
sites wide because the side margins of a tie leave no room for a contacted tie in one site. The N+
Activ keeps pSD.d (0.18 um) from the side edges, where the pSD bands of the neighbours reach, and NW.e
(0.24 um) inside the NWell, which stands NWELL_SIDE (0.07 um) past each side edge. One site (0.48 um)
would leave 0.12 um of Activ, and a contact needs Cnt.a + 2 Cnt.c = 0.30 um.

The pSD strip along the top edge joins the pSD bands of the neighbours to those of the flipped row
above, with no corner contact and no notch under pSD.b. The pSD band of the ptap starts half of pSD.b
above VSS, so that it does not meet the band of a flipped tap below corner to corner.

| shape | x (um) | y (um) | set by |
|---|---|---|---|
| ntap and ptap Activ | 0.18 to 0.78 | | pSD.d and NW.e at the side edges |
| ntap Activ | | 4.01 to 4.55 | pSD.d below the pSD strip |
| ptap Activ | | 0.185 to 0.725 | pSD.c1 inside its pSD band |
| ptap pSD band | 0 to 0.96 | 0.155 to 0.755 | pSD.b / 2 above VSS, pSD.c1 around the Activ |
| pSD strip | 0 to 0.96 | 4.73 to 5.04 | pSD.a below the top edge |
| NWell | -0.07 to 1.03 | 2.52 to 5.28 | NWELL_SIDE past each side, NW.e past the top edge |
| Metal1, ntap to VDD | 0.18 to 0.78 | 4.15 to 5.04 | M1.c1 below the contacts |
| Metal1, ptap to VSS | 0.18 to 0.78 | 0 to 0.585 | M1.c1 above the contacts |

The rules are those of "SG13G2 Layout Rules": NW.e in section 5.1, Cnt.a and Cnt.c in section 5.14,
pSD.a, pSD.b, pSD.c1 and pSD.d in section 5.10 and M1.c1 in section 5.16. VDD and VSS are the rails of
canvas.rails(), Metal1 0.48 um wide and centred on the top and bottom edges.

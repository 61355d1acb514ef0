# Core layout

![Core layout](core-layout.png)

The picture is made by `make layout-png` (layout/render.py on the GDS that layout/core.py writes).

The core is drawn by layout/core.py with gdstk, and `make layout` writes it to build/gds/core.gds. It is
218.0 um by 74.1 um (16,158 um^2). The kit's fixed PNP cell sits in a 5 by 7 array above one row of 86
res_xhigh_po units, and every wire is drawn by the script on li, met1 and met2.

## PNP array

The array follows the comment in circuits/core.sp: Q1, Q_out and Q3 in the middle row, the eight Q2 units in
two rows of four around them, and a ring of dummies. The kit cell is 6.7 um square and is placed on a 6.44 um
pitch, so the collector tap rings of neighbours butt into one ring. At 6.7 um they would stand 0.26 um apart,
under the 0.27 um of difftap.3, and at 6.44 um the wells are exactly 1.27 um apart (nwell.2a).

Every unit has its base ring tied to the collector ring in li on all four sides, and a dummy also has its
emitter tied to the base ring. The collector rings form one li mesh that reaches the vss track at two points
along the array's lower edge. Each Q2 row has a met2 strap with a via on every Q2 pad, and the two straps come
down on two met2 drops that turn to met1 under the array. Q1, Q_out and Q3 leave their pads on met1 into the
channels between the pads.

## Resistor row

Every ratio resistor is built from the same unit, 2 um wide, at a pitch of 2.48 um (0.48 um apart, as poly.9
asks of precision resistors). The 66/13 marker is drawn 20.00 um long, and Magic extracts `w=2 l=20`: it
takes the body as the marker less 0.08 um at each end (19.84 um of uhrpoly) and adds the 0.16 um back. Each
head is 2.08 um of poly with three 0.19 um by 2 um contact slots under li, and one NPC, PSDM and URPM
rectangle covers the whole row.

The row holds a dummy at each end and 84 units between them. Every group is mirrored about the centre of the
row except the two R3, which have 15 units each: each takes one of the two middle places, so the centroid of
R3 to A sits 1/30 of a pitch left of the centre and that of R3 to B as far right. The order from the left, with
D a dummy, F a unit of RF, 1 and 2 of R1 and R2, and A and B of the two R3:

```
D F B A 1 F 2 F B A F 1 F 2 F B A F 1 F B A 2 F 1 F B A F 2 F 1 F B A F 2 F 1 B A F A
B F A B 1 F 2 F A B F 1 F 2 F A B F 1 F 2 A B F 1 F A B F 2 F 1 F A B F 2 F 1 A B F D
```

## Routing

Each node of a series-parallel group is placed on one side of the row (the even nodes of a chain on one
side and the odd ones on the other), so no node crosses the row. Each side has a channel of met2 tracks, and
every unit reaches its track on a met1 stub with one via. RF is chained in the order of its units, so each of
its nodes joins two neighbours in the chain and all of them share one track on each side. The array's nets
come down on met1 in the columns between units, and y continues through the row between two units to its
track on the lower side.

| Side | Tracks, from the row outwards |
|---|---|
| upper | RF, r2m1, r2m3, r3am1, r3bm1, b, e2, a, eout, vss |
| lower | RF with f and the end at vss, r2m2, r2m4, r1m, r3am2, r3bm2, vrefc, y, vss |

The two vss tracks are joined beyond the dummies at both ends. The ports are labelled on met2 at the left
ends of their tracks.

## Results

From `signoff run signoff/core.toml`, on the extracted layout:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 121 devices and 6 ports match |
| Wiring capacitance | 458 fF |
| VREF_core with ideal branch currents | 1.1545 V at tt, 1.1523 V at ss_cold, 1.1547 V at ff_hot |

With the extracted core in place of its schematic, `signoff sim signoff/asstrim.toml tempco --corner tt` gives a
box coefficient of 7.581 ppm/C and VREF of 1.16115 V, against 7.5809 ppm/C and 1.16116 V from the same bench with
`--schematic`. The bow moves from 0.962 to 0.965 mV. The other blocks are still schematics in both runs.

The wiring loads the core's nets with 47 fF (a), 52 fF (b), 58 fF (e2), 37 fF (eout) and 54 fF (y), in total
to vss and to the other nets, mostly along the tracks that run the length of the row.

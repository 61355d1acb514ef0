# Core layout

![Core layout](core-layout.png)

The picture is made by `make layout-png` (layout/render.py on the GDS that layout/core.py writes).

The core is drawn by layout/core.py with gdstk, and `make layout` writes it to build/gds/core.gds. The kit's
fixed PNP cell sits in a 5 by 7 array above one row of 86 res_xhigh_po units, and every wire is drawn by the
script on li, met1 and met2. The size is given with the results below.

## PNP array

The array follows the comment in circuits/core.sp. Q1 is placed on the middle unit of the middle row, with Q_out to
its left and Q3 to its right, the eight Q2 units stand in two rows of four around them, and a ring of dummies
closes the array:

```
D  D  D  D  D  D  D
D  Q2 Q2 D  Q2 Q2 D
D  D  QO Q1 Q3 D  D
D  Q2 Q2 D  Q2 Q2 D
D  D  D  D  D  D  D
```

The centroid of Q2 is the middle unit, so Q1 shares it. This matters because a linear gradient of junction
voltage across the array enters Delta-VBE through any offset between Q1 and Q2, and the core multiplies Delta-VBE
by R2/R1 into VREF. To first order Q1's junction enters VREF_core with a weight of R2/R1 + R2/R3 (about 11.7) and
Q_out's with a weight of 1, so Q_out is the junction that can best stand one pitch off the centre. Q1, Q_out and
Q3 sit on the row of the centroid, so a gradient across the rows enters none of them.

The kit cell is 6.7 um square and is placed on a 6.44 um pitch, so the collector tap rings of neighbours butt
into one ring. At 6.7 um they would stand 0.26 um apart, under the 0.27 um of difftap.3, and at 6.44 um the wells
are exactly 1.27 um apart (nwell.2a).

Every unit has its base ring tied to the collector ring in li on all four sides, and a dummy also has its
emitter tied to the base ring. The collector rings form one li mesh that reaches the vss track at two points
along the array's lower edge. Each Q2 row has a met2 strap with a via on every Q2 pad, and the two straps come
down on two met2 drops that turn to met1 under the array. Q1, Q_out and Q3 leave their pads on met1 into the
channels between the pads and come down on met1 to their tracks:

| Junction | Column | Line down, from the centre of the row | Track |
|---|---|---|---|
| Q1 (a) | middle | 2.48 um left | a, upper side |
| Q_out (eout) | one left | 9.92 um left | eout, upper side |
| Q3 (y) | one right | 9.92 um right, through the row | y, lower side |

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
come down on met1 in the columns between units (the lines of the table above, the e2 drops 12.40 um and
the vss taps 17.36 um either side of the centre), and y continues through the row between two units to its
track on the lower side.

| Side | Tracks, from the row outwards |
|---|---|
| upper | RF, r2m1, r2m3, r3am1, r3bm1, b, e2, a, eout, vss |
| lower | RF with f and the end at vss, r2m2, r2m4, r1m, r3am2, r3bm2, vrefc, y, vss |

The two vss tracks are joined beyond the dummies at both ends. The ports are labelled on met2 at the left
ends of their tracks.

## How it is checked

`signoff run signoff/core.toml` checks the core on its own. DRC runs in the kit's KLayout deck and in Magic's full
rules. Magic extracts the flattened layout and netgen matches it to circuits/core.sp, and the extracted netlist
(capacitance only) is what every bench of signoff/asstrim.toml simulates in place of the schematic. The row
core_vrefc runs benches/core_alone.sp on that netlist at each corner, with the three branch currents servoed
equal and Q3 fed four times the current in RF, and holds VREF_core within 1.10 to 1.30 V. The planted fault
core_q2_dummy turns the outer left Q2 unit of the upper Q2 row into a dummy, and LVS must refuse it.

## Results

From `signoff run signoff/core.toml -j 2 --out build/runs/core` on commit 6d01b47, on the extracted layout, last
line SIGNOFF PASS:

| Check | Result |
|---|---|
| Size | 218.0 by 74.1 um, 16,158 um^2 |
| DRC, KLayout deck and Magic | no violation |
| LVS | 121 devices and 6 ports match |
| Planted fault core_q2_dummy | caught by LVS (Q2 count 8 in the schematic, 7 in the layout) |
| Wiring capacitance | 458.2 fF |
| VREF_core with ideal branch currents | 1.1545 V at tt, 1.1523 V at ss_cold, 1.1547 V at ff_hot |

The wiring loads the core's nets with 46 fF (a), 52 fF (b), 58 fF (e2), 38 fF (eout) and 54 fF (y), in total
to vss and to the other nets, mostly along the tracks that run the length of the row. These are the sums over
the extracted netlist of the same run.

The whole circuit with the extracted core in place of its schematic (the other blocks still schematics), on
commit 6d01b47:

| Bench, corner | Figure | Run |
|---|---|---|
| tempco, tt | box coefficient 13.24 ppm/C, bow 1.04 mV, VREF 1.1607 V at code 15 | `signoff sim signoff/asstrim.toml tempco --corner tt -j 2 --out build/runs/tempco_tt` |
| psrr, tt | 75.3 dB at 1 kHz | `signoff sim signoff/asstrim.toml psrr --corner tt -j 2 --out build/runs/psrr_tt` |
| tempco, ss_cold | box coefficient 8.97 ppm/C, bow 1.23 mV, VREF 1.1588 V at code 15 | `signoff sim signoff/asstrim.toml tempco --corner ss_cold -j 2 --out build/runs/tempco_ss_cold` |
| tempco, ff_hot | box coefficient 28.03 ppm/C, bow 1.01 mV, VREF 1.1521 V at code 16 | `signoff sim signoff/asstrim.toml tempco --corner ff_hot -j 2 --out build/runs/tempco_ff_hot` |

The same tempco bench with the schematic core (`--schematic`, `--out build/runs/tempco_tt_schematic`, same
commit) gives 13.238 ppm/C, a bow of 1.034 mV and VREF of 1.160691 V, so the drawn core's wiring moves VREF by
8 uV at tt.

Our simulations hold no gradient across the die, so moving Q1 onto the centroid changes none of these figures
through the junctions. The ff_hot figure differs from the 21.6 ppm/C of the array as first drawn because the
temperature sweep at ff_hot accepted points up to 0.9 mV low that are not DC solutions on the layout before,
not because of the layout. The note on low points in the tempco sweep at ff_hot gives the details.

# Four Q2 units left off e2 in the first core layout

## What failed

The first extraction of the drawn core (`signoff extract signoff/core.toml core` on the first GDS of
layout/core.py) did not match. netgen found 8 PNP groups in the layout against 4 in the schematic, and four
unmatched nets, each holding one PNP emitter. Magic named them after the emitter corners at x = 91.82 and
117.58 um, which are the Q2 units in the outer columns of both Q2 rows.

## Cause

The met2 strap along each Q2 row was drawn only between the two e2 drops, which sit 12.40 um either side of the
array's centre, on the columns between resistor units. The outer Q2 pads are centred 12.88 um from the centre,
so their via1 was centred 0.23 um past the end of the strap and touched nothing.

## Fix

The strap now runs over every Q2 pad centre as well as both drops. The next extraction matched (121 devices and
6 ports), and so did LVS in `signoff run signoff/core.toml`.

# LVS of the core against its estimated wire loads

## What failed

The first `signoff run signoff/core.toml` with a clean layout failed LVS with "the schematic holds ideal
elements, which can't be drawn: cw_e2, cw_eout". DRC and pex passed in the same run.

## Cause

circuits/core.sp still carried the two capacitors that stood for the e2 and eout wiring before the core was
drawn. A layout cannot hold an ideal capacitor, so the schematic could never match.

## Fix

The two capacitors and their comment are removed from circuits/core.sp. The extracted netlist now carries the
wiring itself: 458 fF over the whole core in that run's pex, of which about 12 fF each load a and b to vss and
about 15 fF couple e2 to a and to b along the top tracks.

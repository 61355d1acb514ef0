# Opening R3 in the extracted core

## What fails

With the drawn core in signoff/asstrim.toml, the benches that take R3 out of the core (tempco_r3_open, for
box_tc_r3_open and bow_r3_open) cannot build their netlist. Calling `calibration.cells(0, True)` on the cells
file of the run `signoff sim signoff/asstrim.toml tempco --corner tt` (extracted core) raises "nothing in core
matched, so the bench cannot open R3".

## Cause

scripts/calibration.py comments out every res_xhigh_po whose instance name holds "r3", which works on
circuits/core.sp (xr3aa1 and so on). Magic numbers the extracted devices X0 to X120, so no name holds "r3". The
nets keep their names (a, b, y and the other ports), so the R3 units can still be found by their node y.

## Fix

The benches now match the units with y at either end, with the pattern
`(?im)^(x\S*\s+(?:y\s+\S+|\S+\s+y)\s+\S+\s+sky130_fd_pr__res_xhigh_po\b.*)$`, and find the ten units at y in
both netlists (xr3aa1 to xr3aa5 and xr3ba1 to xr3ba5 in the schematic, ten X devices in the extracted one).
This opens both R3 strings, and leaves the other twenty units hanging from a and b with no current.

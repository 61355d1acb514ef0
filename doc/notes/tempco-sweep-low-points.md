# Low points off the DC solution in the tempco sweep at ff_hot

## What failed

After Q1 was moved onto the centroid of Q2, `signoff sim signoff/asstrim.toml tempco --corner ff_hot -j 2 --out
build/runs/tempco_ff_hot` (commit 6d01b47, extracted core) gave a box coefficient of 28.025 ppm/C against the
21.635 ppm/C of the same bench on the layout before (build/runs/tempco_ff_hot_before, commit e7cd87a, the figure
of the last CI run too). Both runs held code 16 with the same VREF at 85 C (1.152122 V). The move cannot account
for this, because VREF_core with ideal branch currents (core_alone) is the same at every corner to the last
digit that the core runs print (1.154458841 V at tt).

## What the sweep does

The sweep decks of the two runs were run again by hand with every temperature printed (ngspice alone, one
thread, the runs' own decks and start-up file). The two layouts give the same VREF at every temperature except
25 C, where the layout after lands on a false point inside R_filt (1.82 V) that the bench solves again at
25.01 C (1.15073 V, as before):

| Solve | -40 to 20 C | 25 C | 30 C | 35 to 85 C |
|---|---|---|---|---|
| Whole sweep in one run, before | smooth | 1.15073 V | 1.14991 V | 1.15001 to 1.15120 V |
| Whole sweep in one run, after | the same | false point, and the run reports an overflow | 1.14991 V | the same as before |
| Each temperature on its own, either layout | the same | before 1.15073 V, after false | 1.14991 V | 1.15093 to 1.15212 V |
| Whole sweep, reltol 1e-7 in place of 1e-5, before | the same | 1.15073 V | 1.15083 V | 1.15093 to 1.15212 V |

On the layout before, the whole sweep ran through and from 30 C on it stayed up to 0.92 mV low, so the curve
stepped down by 0.8 mV between 25 and 30 C and ended at 1.15120 V, against the held point's 1.15212 V at 85 C.
On the layout after, the overflow made the bench solve each temperature on its own, which found the right VREF
from 35 C up, so the box coefficient came out at 28.0 ppm/C. Only the 30 C point stayed low, which moved the bow.

## Cause

The low points are not operating points of the circuit. At 85 C the low point has the same VREF_core as the held
point (1.151723 against 1.151742 V), but the drop across the 28 units of R_filt falls steadily from 62.3 uV in the
first unit to 3.9 uV in the last, while at the held point every unit drops 1.1 uV. A res_xhigh_po unit has no DC
path to its body, so every unit of the chain must carry the same current, and the low point is about 3 pA out of
balance at each tap. The start-up block's clamp nodes are elsewhere in the low point too (ct 0.288 against 0.380 V
at 85 C). The gap between VREF and the middle of R_filt moves by only 0.2 to 0.6 mV, well inside the sweep's 2 mV
check, so the bench takes such a point as sound.

Such points follow the solver's fallbacks. The log of the whole sweep before shows one op where dynamic gmin, true
gmin and source stepping all failed and the transient op of the start-up file took over, and every point from 30 C
on is low, because each op of the sweep starts from the one before. At reltol 1e-7 in place of 1e-5 the same sweep
is smooth, but that is not a cure: tempco_offset_n8's sweep at ff_hot (build/runs/tempco_offset_n8_ff_hot, commit
6d01b47) run by hand at reltol 1e-7 still has low points at 15, 20, 25, 40 and 45 C, with the same drops along
R_filt, and its log shows five starts of source stepping.

In that bench's own run (38.972 ppm/C at code 28, as in CI) the low points are at 15, 25 and 55 to 85 C, up to
0.92 mV low at 85 C. Its box coefficient is not changed by them, because its maximum (1.15517 V at 45 and 50 C) and its
minimum (-40 C) are sound, but its bow (3.636 mV) is. At tt and ss_cold the curves are smooth
(build/runs/tempco_tt_before and build/runs/tempco_ss_cold).

## Fix

None is made yet. A true point has the same drop across every unit of R_filt, so comparing the first unit's drop
with the last unit's would flag a low point that the 2 mV gap check lets through, and the bench could then solve it
again from the held point's nodes. Until then the box coefficient at ff_hot is best read from the smooth curve: at
reltol 1e-7 the whole sweep of the layout before ends on the held point (1.15212 V at 85 C) and gives 28.02 ppm/C
and a bow of 0.838 mV by bandgap.py's own measures, the same on either layout once 25 C is nudged. That still meets
the 40 ppm/C row. The other sweeps of calibration.py (the offset and open-R3 tempco benches) can carry the same
kind of point and need to be rerun at every corner once the check is in.

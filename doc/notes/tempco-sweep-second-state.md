# Second operating point in the tempco sweep at ff_hot

## What failed

After Q1 was moved onto the centroid of Q2, `signoff sim signoff/asstrim.toml tempco --corner ff_hot -j 2 --out
build/runs/tempco_ff_hot` (commit 6d01b47, extracted core) gave a box coefficient of 28.025 ppm/C against the
21.635 ppm/C of the same bench on the layout before (build/runs/tempco_ff_hot_before, commit e7cd87a, the figure
of the last CI run too). Both runs held code 16 with the same VREF at 85 C (1.152122 V). The move cannot account
for this, because VREF_core with ideal branch currents (core_alone) is the same at every corner to the last
digit that the core runs print (1.154458841 V at tt).

## What the sweep does

The sweep decks of the two runs were run again by hand with every temperature printed (ngspice alone, one
thread, the runs' own decks and start-up file). They are the same circuit point for point, except at 25 C:

| Solve | -40 to 20 C | 25 C | 30 C | 35 to 85 C |
|---|---|---|---|---|
| Whole sweep in one run, before | smooth | 1.15073 V | 1.14991 V | 1.15001 to 1.15120 V |
| Whole sweep in one run, after | the same | false point (1.82 V), and the run reports an overflow | 1.14991 V | the same as before |
| Each temperature from the held point's nodes, either layout | the same | before 1.15073 V, after false | 1.14991 V | 1.15093 to 1.15212 V |

From 30 C up, one run through the whole sweep carries on along a second operating point about 0.9 mV below the
one that each temperature finds on its own. At 85 C the second point gives 1.15120 V, while the held point at the
same temperature gives 1.15212 V. On the layout before, the whole sweep ran through, so the curve stepped down by
0.8 mV between 25 and 30 C and ended 0.9 mV low, and the box coefficient came out at 21.6 ppm/C. On the layout
after, the whole sweep stopped on an overflow at the 25 C false point, so the bench solved each temperature on
its own. It then nudged 25 C to 25.01 C (1.15073 V) and found the rest of the curve from 35 C on the held point's
branch, up to 1.15212 V at 85 C, which gives 28.0 ppm/C. The 30 C point is on the second branch in every solve.

At 85 C the two points have the same VREF_core (1.151742 and 1.151723 V) and differ along R_filt. Its first tap
is 0.08 mV apart and vfilt 0.92 mV, so in the second point about 45 pA leaves vfilt through R_filt (20.6 MOhm).
The start-up block's clamp nodes also differ (ct 0.380 against 0.288 V, cd 0.056 against 0.017 V). The gap
between VREF and the middle of R_filt moves by only 0.2 to 0.6 mV between the two points, well inside the
sweep's 2 mV check, so the bench takes both as sound.

tempco_offset_n8 at ff_hot (build/runs/tempco_offset_n8_ff_hot, commit 6d01b47, 38.972 ppm/C at code 28, as in
CI) shows the same second point at 15, 25 and 55 to 85 C, up to 0.92 mV low at 85 C. Its box coefficient is
not changed by that, because its maximum (1.15517 V at 45 and 50 C) and its minimum (-40 C) are on the held
point's branch, but its bow (3.636 mV) is. At tt and ss_cold the curves are smooth (build/runs/tempco_tt_before
and build/runs/tempco_ss_cold).

## Cause

Not found yet. Which device sinks the 45 pA from vfilt in the second point, and whether that point is a state of
the circuit or of the solver, is still open.

## Fix

None is made yet. The box coefficient at ff_hot is 28.0 ppm/C on the held point's branch, which still meets the
40 ppm/C row. A sweep point at the held temperature that does not give the held point's VREF, or a step between
neighbouring temperatures much larger than the curve's slope, would show such a point, and the bench would then
need to solve it on the held point's branch.

# Temperature sweep points off the curve

The tempco benches solved all 27 temperatures of a held code in one ngspice run, each from the node set of the
held point at the corner. Some points failed Newton, gmin and source stepping, and ngspice fell back to its
6 ms transient (the `[spice]` setting in signoff/benches.toml). That transient stops with VREF about 1.2 mV
low, because vfilt has not finished charging behind R_filt. The filter's middle then sits 0.33 mV above VREF
against 0.01 mV at a converged point, well inside the 2 mV that the sweep's gap check allows, so these points
went into the box coefficient and the bow. At ff_hot the points after such a fallback stayed off as well.

All runs below are `signoff sim signoff/asstrim.toml BENCH --corner CORNER` on the extracted core, before at
commit e7cd87a and after at b5829f4.

At tt with -8 mV forced (tempco_offset_n8) the sweep had two fallen-back points, -40 and -35 C. A run of the
same bench that only changed the held point's start had three (-40, -30 and -25 C). The converged points of
both agree to 10 uV.

| Figure | -40 and -35 C fallen back | -40, -30, -25 C fallen back | every point converged |
|---|---|---|---|
| box_ppm | 31.395 | 31.327 | 23.371 |
| bow_mv | 3.774 | 3.703 | 2.824 |
| vref_min_v | 1.1533 | 1.1533 | 1.1545 |

At ff_hot (tempco) the point at 30 C fell back, and every point from 30 to 85 C then came out 0.92 mV low,
with the filter gap 0.24 mV away from the held point's. The 85 C point read 1.1512 V while the held point at the
same 85 C read 1.1521 V. With every point converged the curve meets the held point.

| Figure, tempco at ff_hot | before | after |
|---|---|---|
| box_ppm | 21.635 | 28.024 |
| bow_mv | 1.476 | 0.8374 |
| vref_max_v | 1.1512 | 1.1521 |

Each fallback also cost about 40 s of the sweep.

Each temperature is now a run of its own that starts from every node of the nearest temperature already
solved, walking out from the corner's, so a point starts 5 K from a converged one. No point of the runs above
fell back, and each took 1.1 to 1.3 s. The nudge of 0.01 K and the gap check stay as they were. Where the old
sweep had no fallback it gives the same figures as before (tempco at tt 13.238 ppm/C and 1.037 mV, at ss_cold
8.9681 ppm/C and 1.23 mV) and takes about 15 to 20 s longer, because 27 runs each read the netlist.

The held point itself can still fall back when it is the first code solved in a run (code 28 above). Its
VREF, printed as vref_v, was 1.1567 V against 1.1578 V at the true point. A held point that took the fallback
is now solved once more from its own nodes, which takes about a second and ends on the true point.

Every box coefficient and bow of the last sign-off was made with the old sweep, so the figures in the README
must be read again from the next CI run. box_tc at ff_hot is 28.0 ppm/C, not 21.6.

# Bench time of the sign-off

CI runs `signoff run signoff/core.toml` and `signoff run signoff/asstrim.toml`. In the CI run of e7cd87a the
benches' own run times added up to about 12,900 s (1,787 s of wall time on 8 cores). A landing must finish in
2 hours, possibly on a machine of 2 cores, and the Verilog-A model, the logic's flow and three planted faults
are still to come. We aim at a sum of at most 8,000 s, and near 6,000 s.

## Measuring

`python3 scripts/bench_times.py build/runs/NAME` reads a sign-off output folder. Every bench run has a folder
`spec/BENCH/POINT`. A command bench's time runs from its command.log.cmd, written as the command starts, to its
command.log, closed at its end. Each ngspice run inside it runs from its deck NAME.sp, written just before the
run, to its log NAME.log. A deck bench is its one ngspice run. The script prints each bench, point and run,
and the total, and fails on a missing folder, a deck without its log or a log older than its deck. A deck
that a bench runs twice under one name shows only its last run, so a bench can take longer than its runs
add up to (the rest is Python, or a run overwritten).

report.json of `signoff run` holds a "seconds" for each check, which is the wall time of the whole spec
check, not of a bench. `signoff sim` writes no report.json. The script prints the checks' seconds where the
report is there.

Every time below is a wall time on the shared 8-core machine, while 4 to 8 other ngspice runs were going, so
a bench's time moves by 10 to 30% from one run to the next. For the transients the number of time points
is given as well, which does not depend on the load.

## Before

The CI run of e7cd87a that the design review repeated (Review of the drawn-core landing, D1) gave, per bench
over all corners and samples:

| Bench | Runs | Time, s |
|---|---|---|
| mismatch | 30 samples at tt | 3,150 |
| startup | 3 corners, 10 and 100 us ramps | 1,910 |
| code_error | 3 corners, 5 offsets | 1,850 |
| startup_offset_p8 and _n8 | 3 corners each | 1,840 |
| comparator | 3 corners and 30 samples | 1,290 |
| sc_load | 3 corners | 760 |
| tempco_offset_n8 | 3 corners | 620 |
| every other bench | | about 1,480 |
| all | | about 12,900 |

Our own runs of e7cd87a at tt (`signoff sim signoff/asstrim.toml BENCH --corner tt -j N --out build/runs/base_*`,
extracted core; --samples 0 for the comparator, since `signoff sim` takes no single sample):

| Bench, point | Time, s | Where it went |
|---|---|---|
| startup, 10 us ramp | 241 | transient 232 (20,404 points), held points 3 and 5 |
| startup, 100 us ramp | 380 | transient 369 (37,645 points), held points 4 and 6 |
| startup_offset_p8 | 251 | transient 238, held points 5 and 8 |
| code_error, -7.8 mV | 165 | search 86, codes 28, 29, 27: 5, 34, 39 |
| code_error, +7.8 mV | 95 | search 84, codes 3, 4, 5: 3, 3, 4 |
| mismatch, sample 1 | 188 | search 83, codes 17, 18, 19, 16: 6, 46, 46, 7 |
| mismatch, sample 2 | 149 | search 84, codes 17, 18, 19, 16: 7, 7, 43, 8 |
| comparator | 47 | start point 10 (gmin stepping), bisection 36 |
| sc_load | 273 | one transient of 35 us at 2 ns steps |
| tempco_offset_n8 | 263 | search 90, code 28: 43, sweep 130 |
| tempco | 93 | search 74, code 15: 3, sweep 16 |
| startup at ss_cold, 10 us ramp | 277 | transient 222, codes 15 and 16: 4 and 50 |
| startup at ss_cold, 100 us ramp | 381 s | 227 s | vrefc_peak_mv -19.802 to -19.838, vrefc_error_mv -35.391 to -35.453 |
| code_error at ss_cold, -7.8 mV | 163 | search 80, codes 28, 29, 27: 8, 35, 40 |

Every held point of 34 s or more had taken the 6 ms transient fallback. The 100 us ramp cost 90 us of 10 ns
steps with the IP held down, and the clock ran through it.

## Changes

Each change was measured on its own at tt, against the run before it, and for anything that bears on
convergence at ss_cold as well. Figures are from the extracted core. The runs of the sections on held codes
and KLU were made while the search and start-up decks still had the 100 ns largest step.

### Clock from reset release (78464b0)

The clock of benches/startup.sp and of the search deck starts at reset release, on exactly the edges that it
had before (the release falls on a whole number of clock periods from time zero). The logic sees the same
edges from reset release on.

| startup at tt | before | after |
|---|---|---|
| 10 us ramp: time, points | 241 s, 20,404 | 247 s, 19,323 |
| 100 us ramp: time, points | 380 s, 37,645 | 366 s, 28,422 |
| vrefc_peak_mv (10, 100) | 23.629, 23.733 | 23.631, 23.729 |
| vrefc_error_mv (10, 100) | -1.4649, -1.4807 | -1.4669, -1.4806 |
| code, settle_us, vref_v, idd_ua | 15, 36.041, 1.1606, 68.858 | the same |

The search deck at -7.8 mV went from 8,393 to 8,193 points (86 s to 83 s), code 28 and droop -0.8890 mV
either way.

### A largest step of 100 ns, tried and taken back (7e29d41, 21d9df2)

Without a largest step ngspice takes the print step, 10 ns, as one. The clock's, the logic's and the load's
edges are breakpoints, after which ngspice cuts the step to a tenth of the one before, so between edges the
step only grows back to 10 ns or so anyway. A largest step of 100 ns cut the 100 us start-up from 28,422 to
15,814 points and the search from 8,193 to 5,968, with the figures above within 0.03 mV and the same codes.
startup_offset_p8 at tt then chose code 3 instead of 2 (the held points leave +0.74 mV at code 2 and +0.20 mV
at code 3). On that deck a largest step of 5 or 10 ns gives code 2, and 30 or 100 ns give code 3, with KLU or
without, so the last trial's decision needs the 10 ns step, and both transients keep it.

Code 3 leaves V(B) - V(A) positive, so it was the code that a search rounding down should have found, and the
10 ns runs were the ones that missed it. The decision there was a near-tie that the dacn mirror's lag tipped
(doc/notes/search-rounding.md). Once the search rounded to the nearest code, a largest step of 100 ns was tried
again at tt (d66c0de with the step changed, not kept): code_error at its three offsets, four mismatch samples and
startup_offset_p8 chose the same codes as CI with 10 ns, and the figures moved by at most 0.01 mV. The search
took 27% fewer points and startup_offset_p8 21% fewer, but the runs took as long as before (code_error 304 s
against 275 s in CI, the four samples 328 s against 413 s, each on a loaded machine), because the longer steps
need more Newton iterations. The 10 ns step stays.

### Held codes from the nearest code solved (a0b0a80)

Each held code now starts from the analog nodes of the nearest code already solved, with the partial node set
of benches/operating_point.sp as before when that fails. The nodes of the logic, the trim lines and the DAC's
switches are left out, because they follow the code: with them, code 27 fell back to the transient even from
code 28's point. A point from a neighbour's nodes takes 1.3 to 1.9 s.

| Bench at tt | before | after |
|---|---|---|
| code_error -7.8 and +7.8 mV | 260 s | 160 s |
| code, ideal code, droop | 28, 28, -0.889 and 3, 4, -0.8638 | the same |
| mismatch, 2 samples | 337 s | 172 s |
| code, ideal code, vref_cal_mv, vref_raw_mv | 17, 18, 1165.22, 1173.56 and 17, 18, 1163.52, 1172.67 | the same |
| code_error at ss_cold, -7.8 mV | 163 s | 68 s |

The first code of a run has no neighbour and can still fall back: code 28 of tempco_offset_n8 at tt, and code
16 at ss_cold. Solving code 16 first in every run was tried, and at ss_cold it is code 16 that falls back, so
it cost 39 s where the search's own code converged in 8 s.

A point that took the fallback stops about a millivolt short behind R_filt. At code 29 of code_error at
-7.8 mV it read VREF 1.14289 V, and 1.14403 V once solved from code 28's nodes. Such a point is now solved once
more from its own nodes (e94be29), about 1 s, which ends on the true point (tempco_offset_n8 at tt: vref_v
1.1567 before, 1.1578 after).

### Switched-capacitor load bench at 10 ns (a067813)

benches/sc_load_error.sp ran 35 us at a largest step of 2 ns. With 10 ns between the load's edges:

| sc_load at tt | 2 ns | 10 ns | 20 ns |
|---|---|---|---|
| time | 273 s | 112 to 125 s | 112 s |
| error_mv | 0.694 | 0.694 | 0.696 |
| kick_mv | 0.143 | 0.144 | 0.148 |
| dip_mv | 2.921 | 2.919 | 2.918 |

### KLU (3817f8c)

The start-up, search and switched-capacitor decks solve with KLU (`.option klu`) in place of Sparse 1.3. The
noise bench keeps Sparse, since KLU breaks .noise. Operating points and the comparator's trials gained nothing
measurable (34.5 s against 36.3 s) and were left alone.

| Run | Sparse | KLU |
|---|---|---|
| search at -7.8 mV, by hand | 68.8 s | 57.3 s |
| startup at ss_cold, 10 us ramp | 245 s | 147 s |
| code_error at tt, both offsets | 160 s | 119 s |
| mismatch at tt, 2 samples | 172 s | 131 s |
| sc_load at tt | 125 s | 103 s |

The codes, droops and mismatch figures stay the same, sc_load's error_mv moves by 1 uV.

### Temperature sweep point by point (b5829f4)

Each temperature of the tempco sweep is now its own run from the nearest temperature solved. The old sweep
let points that took the transient fallback into the box coefficient (the design note on sweep points off the
curve has the figures). tempco_offset_n8 at tt went from 263 s to 108 s. The plain tempco bench, which had no
fallback, takes 15 to 20 s longer (93 s before, 98 s after at tt).

## After

The runs of the last commit at tt and ss_cold, against e7cd87a:

The runs of 21d9df2 (`--out build/runs/final2_*`; sc_load and tempco at ss_cold and ff_hot from e94be29,
which differs only in the search's largest step) at tt unless the row says otherwise, against e7cd87a. The
comparator was not changed and not run again.

| Bench, point | e7cd87a | now | Figures |
|---|---|---|---|
| startup, 10 us ramp | 241 s, 20,404 points | 229 s, 19,331 points | vrefc_peak_mv 23.629 to 23.631, vrefc_error_mv -1.4649 to -1.4671 |
| startup, 100 us ramp | 380 s, 37,645 points | 300 s, 28,453 points | 23.733 to 23.729, -1.4807 to -1.4807 |
| startup_offset_p8 | 251 s | 221 s | code 2, vrefc_peak_mv 60.897 to 60.897, vrefc_error_mv -5.6388 to -5.6402 |
| code_error, -7.8 and +7.8 mV | 260 s | 154 s | codes, ideal codes and droops the same |
| mismatch, 2 samples | 337 s | 144 s | codes, ideal codes, vref_cal_mv and vref_raw_mv the same |
| sc_load | 273 s | 113 s | error_mv 0.694 to 0.695, kick_mv 0.143 to 0.144 |
| tempco_offset_n8 | 263 s | 161 s (108 s on a lighter load) | box_ppm 31.395 to 23.371, from the sweep |
| tempco | 93 s | 98 s | the same |
| startup at ss_cold, 10 us ramp | 277 s | 185 s | vrefc_peak_mv -19.799 to -19.834, vrefc_error_mv -35.313 to -35.382 |
| code_error at ss_cold, -7.8 mV | 163 s | 87 s (68 s on a lighter load) | code 28, ideal 28, droop -0.8655 the same |
| sc_load at ss_cold | 281 s | 165 s | error_mv 0.832 the same, kick_mv 0.174 to 0.175 |
| tempco at ss_cold | 79 s | 93 s | the same |
| sc_load at ff_hot | 224 s | 107 s | error_mv 0.549 the same, kick_mv 0.055 to 0.056 |
| tempco at ff_hot | 201 s | 86 s | box_ppm 21.635 to 28.024, from the sweep |

In every start-up run the code, settle_us (36.041), vref_v, vref_final_v and idd_ua stay the same. At ss_cold
VREF_core is still 35 mV low and rising at about 10 mV/us where the search begins, so its figure there follows
the step control: e7cd87a itself gives -19.874 and -35.492 mV with a 5 ns largest step in place of 10 ns. Part
of the move (0.023 mV) is code 16's point, which took the fallback on e7cd87a and converges now.

## Estimate for the whole sign-off

We scale each bench's total in that CI run of e7cd87a by the ratio of our runs after and before (mismatch 0.43
to 0.65, since the CI run had fewer fallbacks per sample than ours, start-up 0.8, code_error 0.56, sc_load
0.4, tempco_offset_n8 0.5, the other tempco benches 0.9, the comparator 1):

| Bench | e7cd87a, s | estimate, s |
|---|---|---|
| mismatch | 3,150 | 1,350 to 2,050 |
| startup | 1,910 | 1,530 |
| startup_offset_p8 and _n8 | 1,840 | 1,470 |
| code_error | 1,850 | 1,040 |
| comparator | 1,290 | 1,290 |
| sc_load | 760 | 300 |
| tempco_offset_n8 | 620 | 310 |
| every other bench | 1,480 | 1,330 |
| all | 12,900 | 8,600 to 9,300 |

So the sum comes down by about a third and is still above the 8,000 s aimed at. At that run's ratio
(12,900 s of benches in 1,787 s of wall time on 8 cores) CI would take 20 to 22 minutes. The longest single run
is the 100 us start-up, about 5 minutes. The measured table of the CI runs below replaces this estimate.

## Start-up runs with an offset forced (9f8d606)

The start-up runs with +8 and -8 mV forced ran the same search as the code_error runs at +7.8 and -7.8 mV and the
tempco_offset benches at +8 and -8 mV, each from a supply ramp. They now print the code against the ideal one
(two or three more held points of about 1.5 s) and the box coefficient of the code that they chose (the held
sweep), so the tempco_offset benches are gone, and the rows box_tc_offset_p8 and box_tc_offset_n8 read the
start-up runs. The code-error row keeps its three inner offsets, and its two ends are judged at +8 and -8 mV by
the rows search_code_error_p8 and search_code_error_n8 on the start-up runs, 0.2 mV further out than before.
That takes 12 searches (6 code_error runs and the 6 tempco_offset runs) out of every sign-off.
`signoff sim signoff/asstrim.toml startup_offset_p8 --corner tt` took 228 s with every figure.

## Measured in CI

Two CI runs of the same benches, `bash .ci/run` on clean clones of d66c0de and cbc96eb (which differs only in the
pending list), each alone on the 8-core machine, with every figure the same in both. The first ended SIGNOFF FAIL
only because trim_step_drift, now met, was still on the pending list. The times are from
`python3 scripts/bench_times.py build/signoff/asstrim` on each run's bench folders; the first column is the CI run
of e7cd87a as given above (its other benches, about 1,480 s, are not broken down there), and a dash is a bench
that no longer exists.

| Bench | e7cd87a, s | d66c0de, s | cbc96eb, s | c90da36, s |
|---|---|---|---|---|
| mismatch | 3,150 | 2,542 | 2,587 | 1,173 |
| startup | 1,910 | 1,500 | 1,444 | 974 |
| startup_offset_p8 and _n8 | 1,840 | 1,443 | 1,639 | 1,158 |
| code_error | 1,850 | 745 | 1,005 | 383 |
| comparator | 1,290 | 1,350 | 1,642 | 1,686 |
| sc_load | 760 | 333 | 401 | 455 |
| tempco_offset_n8 | 620 | - | - | - |
| tempco_offset_p8, tempco, tempco_r3_open | not given | 465 | 482 | 305 |
| trim and trim_step | not given | 474 | 540 | 618 |
| loop, psrr, noise, vi_loop, buffer_loop, powerdown, logic | not given | 552 | 711 | 782 |
| all | about 12,900 | 9,403 | 10,449 | 7,534 |
| CI wall time | 1,787 | 1,270 | 1,398 | 1,079 |

A third run, on a clean clone of 591d265 (documents and the wording of pending rows only), gave the same figures
in 1,536 s of wall time and 11,371 s of bench time.

The run of c90da36 (the digital clock, the seeded first held code and the comparator's bisection of 5f59c17, and
this note) ended as before, SIGNOFF PASS on the core and SIGNOFF OPEN on the whole with only pending items failing,
and every row's figure is that of the cbc96eb run to its printed digits. The 30 mismatch samples chose the same
codes, each the ideal one, and the 15 code-error and offset start-up runs the same codes as before. It took
1,079 s of wall time and 7,534 s of bench time, both inside the 20 minutes and 8,000 s aimed at, the latter by 6%.
The comparator is now the largest bench: its 33 runs spent 1,359 s in 231 trials, 5.9 s a trial where a trial took
4.5 s by hand, and 294 s in their start points.

The CI run of dfd0b4f added the model bench (222 s over the three corners), the flow (80 s), the enable-pulse run
(766 s, a start-up transient of 101 us at each corner) and three planted faults of signoff/asstrim.toml (97 s of
wall time for their reruns of trim_range, vi_phase_margin and logic_bench). It took 1,325 s of wall time, with 8,772 s
of bench time outside the faults, inside the 30 minutes that CI aims at.

The CI run of bd03dac (M3 0.6% narrower, every bench as in dfd0b4f) took 1,157 s of wall time and 7,916 s of bench
time, with 69 s of wall time for the faults. At ss_cold the psrr bench converged this time and took 16 s in all.
A last run on a1eaf1b (documents only) gave the same verdicts and figures in 1,393 s of wall time and 9,625 s of
bench time, a fifth more than bd03dac with the same benches.

Before 5f59c17 the benches took 12 to 27% less than in the review's run, and both measures were still over the
8,000 s and 20 minutes aimed at. The same benches differ by up to a third from one run to the other (code_error 745 and
1,005 s), and a run alone took about two thirds of its time in CI (the search at -7.8 mV: 57 s by hand, 75 to
85 s in CI), so the sum depends on what runs beside each bench. Which resource the eight runs contend for was not
measured. The whole-circuit transients were
most of what was left: in the run of cbc96eb the 43 search transients (30 of mismatch, 9 of code_error and 4 of
the tempco benches) and the 12 start-up transients took 5,847 s of the 10,449, and the comparator's 33 bisections
1,642 s.

## Digital clock, a time point on each rising edge, and a 30 ns largest step (5f59c17)

`rusage all` on the search deck of code_error at tt, -0.6 mV (b5db63f, `ngspice -b` by hand on the deck that
`signoff sim` wrote), showed where a search goes: 2,946 equations, 8,202 accepted time points, 25,376 Newton
iterations, 73.0 s, of which 52.2 s loading the matrix. Three iterations a point is about the least ngspice takes,
so the time follows the points, and two thirds of the points sat on the clock: a pulse source's four corners a
cycle are breakpoints, and after each ngspice cuts its step to a tenth and grows it back. Nothing in the IP reads
clk but the logic's input slicer, so the search and start-up decks now feed the logic a digital clock (a d_source,
rising 38 ns after reset release, where the old edge crossed half the supply, and every 200 ns after), and tie the
clk pin down. circuits/ctrl.sp is unchanged; scripts/decks.py swaps the slicer in the decks that it builds.

The same deck, by hand, alone on the machine unless the row says otherwise:

| Search at tt, -0.6 mV | points | iterations | time, s | code | droop_mv |
|---|---|---|---|---|---|
| analog clock, 10 ns (as before) | 8,202 | 25,376 | 73.0 | 17 | -0.8754 |
| digital clock, 10 ns | 4,942 | 15,687 | 64.3 | 17 | -0.8776 |
| digital clock, 5 ns (three runs at once) | 8,838 | | 81.5 | 17 | |
| digital clock, 30 ns (three runs at once) | 2,386 | 10,598 | 30.0 | 17 | -0.8778 |
| digital clock, 100 ns (two runs at once) | 1,617 | 9,783 | 37.1 | 17 | -0.8923 |
| digital clock paced on rising edges, 30 ns | 2,925 | 11,547 | 32.3 | 17 | -0.8774 |
| digital clock paced on both edges, 30 ns | 3,334 | 12,428 | 41.0 | 17 | |

With the digital clock at 10 ns the points fell by 40% but the time by 12%, as the time per iteration rose from 2.0
to 2.9 ms; with the 30 ns step it halved. At 5, 10 and 30 ns the latch's input just before each of the five strobes
(-491, +1,224, +1,221, +1,167 and -425 mV, the OTA running open) agreed within 0.6 mV, and lclk's edges within 0.1 ns.
VG away from the logic's edges agreed within 0.6 mV between 10 and 30 ns (0.08 mV rms). At 100 ns the droop moved by
15 uV, so 30 ns was taken.

With the digital clock alone, d_cosim printed "Error: time reversal ... in Icarus Shim VPI" three times in the 30 ns
search (at 2.238 and 25.238 us, both clock edges where the logic's outputs change) and eighteen times at 100 ns,
with "XSPICE time is behind vtime". By d_cosim's source, it runs the logic once an analog step has converged; an
output on a clock edge inside a longer step makes it cut the step back to the edge, after the logic has already
moved on. A breakpoint on each rising edge (a sawtooth source inside the swapped slicer, whose only use is its
corner) lands a time point there, and no such message came in any run since. scripts/spice.py now fails a run on
d_cosim's messages of this kind as well as on ngspice's errors.

Figures of 5f59c17, each `signoff sim signoff/asstrim.toml BENCH --corner C`, against the CI run of cbc96eb:

| Bench, corner | 5f59c17 | cbc96eb |
|---|---|---|
| code_error tt, -4.2, -0.6, +3.6 mV: code/ideal | 23/23, 17/17, 10/10 | the same |
| code_error ss_cold | 23/23, 17/17, 10/10 | the same |
| code_error ff_hot | 23/23, 17/17, 11/11 | the same |
| startup tt, 10 and 100 us: vrefc_peak_mv | 24.177, 24.172 | 24.2 |
| vrefc_error_mv | -1.8918, -1.8707 | -1.87, -1.89 |
| settle_us, vref_v, idd_ua | 36.039, 1.1502, 67.557 | 36.04, 1.1502, 67.56 |
| startup ss_cold: vrefc_peak_mv, vrefc_error_mv | -17.936, -17.953; -33.318, -33.237 | -17.9; -33.4, -33.3 |
| startup_offset_p8 tt: code/ideal, box_ppm, vrefc_peak_mv | 4/3, 6.3636, 60.932 | 4/3, 6.36, 60.9 |
| startup_offset_n8 ff_hot: code/ideal, box_ppm | 28/28, 39.031 | 28/28, 39.03 |
| tempco ff_hot: code, box_ppm | 16, 28.025 | 16, 28.03 |
| comparator tt, ff_hot: offset_uv | -35.25, -50.75 | -35.25, -50.75 |

### The first held code from the run's own end (5f59c17)

The first held code of a run has no solved neighbour, and from the partial node set it could take the 6 ms
fallback: code 23 of code_error at tt, -4.2 mV, took 41.4 s of its 96 s. The search and start-up transients now end
with `wrnodev`, and the first held code of the run starts from those analog nodes (the loop settled at the chosen
code), less the nodes that follow the code. Code 23 then took 1.5 s, and in every run above each held point took 1.4
to 2.4 s.

### Comparator (5f59c17)

The bisection no longer spends two trials at the window's ends (+-500 uV) to learn which way the latch decides. A
decision above half the supply is taken as an input above the trip, as the design decided in the runs at tt and
ff_hot, and the bracket is the highest input decided low and the lowest decided high. Only where every step fell on one side are
the ends tried, in a second run, and a trip beyond them or a latch the other way round fails the bench. That is 7
trials in place of 9 with the same 7.8 uV bracket. The start point, which only seeds every trial's own operating
point at the bench's reltol of 1e-5, is solved at 1e-3, which halved its gmin stepping (10.8 s to 5.9 s by hand at
tt). The trials and the bracket at tt are as before (balance -19.5397 uV, offset -35.25 uV).

## The enable pulse in the start-up run, and the comparator at reltol 1e-4

With the model, the flow and the enable-pulse run added, the CI runs of bd03dac and a1eaf1b took 7,916 and 9,625 s of
bench time with the same benches. Two more cuts followed.

The enable-pulse run repeated the 10 us start-up, 51 us of transient at each corner, before its pulse. The start-up
bench's 10 us run now goes on instead: en falls 60.1 us after reset release, just after the start-up's own window,
and the run ends 45 us after en's rise. The start-up's figures are taken from the run up to the pulse. At tt
(`signoff sim signoff/asstrim.toml startup --corner tt`) the 10 us run took 317 s against 225 s for the start-up and
244 s for the enable-pulse run in the CI run of bd03dac. Code, settle_us, idd_ua (67.503 uA) and the restart
(36.189 us) stayed the same, and vrefc_peak_mv and vrefc_error_mv moved by 0.02 and 0.003 mV. The longer run gives ngspice another first
step, which may be the cause; it was not traced.

The comparator's trials were solved at reltol 1e-5. At 1e-4 (`signoff sim signoff/asstrim.toml comparator --corner
C --samples 0`) every trial at tt, ss_cold and ff_hot decided as at 1e-5, the trials next to the trip read the same
inputs, and the offsets stayed -35.25, -35.4 and -50.75 uV. Only the trials 250 uV from the trip read their inputs
up to 1.5 uV apart, which does not reach the bracket. The seven trials at tt took 24.8 s against about 30 s.

The CI run of 9faa2f2, with both cuts, took 1,293 s of wall time and 8,757 s of bench time, over the 8,000 s. By
bench against bd03dac: start-up and enable pulse together 1,697 s against 1,594 s, comparator 1,247 s against 1,316
s, and most other benches 5 to 40% longer (noise 266 against 190 s, mismatch 1,513 against 1,228 s), so on this run
the cuts were lost in the spread between runs. The CI run of abd7fca (documents and the pending list only) took 1,357
s and 9,258 s, and the run of 532bc1c (documents only) took 985 s of wall time and 6,619 s of bench time, under the
8,000 s. The run of a060d8c (the pending list only) took 1,058 s and 6,797 s. The sum therefore moves by more than a
third between runs of the same benches, and what moved it was not traced. In the run of 532bc1c the ss_cold fallback
still took 47.6 s in buffer_loop's held16 run.

## Not done

- A clock that stops after 200 cycles (40 us, the start-up row's limit; ready comes at cycle 180) gave the same
  figures at tt for startup and startup_offset_p8 and cut the 10 us start-up from 19,331 to 17,551 points, 9%.
  It was not kept: a start-up that needed more than 200 cycles would then print no settle_us instead of its
  value, and the gain is small.
- KLU and `alter` in place of `alterparam` and `reset` saved nothing measurable in the comparator.
- The start-up transients still carry the switched-capacitor load's edges (eight breakpoints a microsecond), which
  are the load the rows name.
- At ss_cold the operating point of the small-signal benches fails every method from the partial node set and takes
  the 6 ms transient fallback, in each analysis that solves one: in the run of c90da36 loop took 244 s at ss_cold
  against 3 s at tt, psrr 181 s, noise 146 s, vi_loop 52 s, and trim and trim_step 234 and 218 s with their start
  points (82 and 60 s), about 900 s of the 7,534. The fallback also ends 1.9 mV low on VREF (1.14639 V against
  1.14827 V from the loop bench's node set with every node of the ss_cold solution added). Setting the six inverted
  control lines (pd_b, cal_b and the like) to the supply in benches/operating_point.sp let the loop bench converge
  at ss_cold (26 s) with the same phase margin, but psrr, noise, vi_loop and trim still fell back, and at tt the
  loop bench then needed gmin stepping (3 s to 30 s), so it was not kept. A node set taken from the tt solution did
  not converge at ss_cold either.

# Search rounded down

## What failed

Each trial of the successive approximation asked whether its own code was above the balance point, so the search
ended on the highest code that left V(B) - V(A) positive. That is the code below the balance, not the nearest one.
In the CI run on 1f79410, 19 of 30 mismatch samples and 6 of 15 code-error runs chose one code below the ideal code
(the code whose held operating point leaves the smallest |V(B) - V(A)|), and none chose one above. The trimmed
VREF's mean sat about half a step (4 to 5 mV at VREF) high.

## Fix

Each decision is now taken half a code lower, in the DAC and the logic together. Code c puts c units on dacp and
32 - c on dacn, so a code moves two units of dacp - dacn, and one unit is half a code. The DAC has two more units,
strings like bit 0's. One is always on dacn. The other, the half unit, has its own pair of switches:

| Phase | half | Half unit goes to | dacp, dacn in units | Decided as code |
|---|---|---|---|---|
| closed loop, every state | low | dacp | c + 1, 33 - c | c |
| open phase of a trial | high | vss | c, 33 - c | c - 1/2 |

In closed loop the two new units cancel, so the balance of every code is unchanged, and so are the trim, the reach
and every held-code bench. A trial keeps its bit when c - 1/2 is at or below the balance, so the last code kept is
the one nearest it. For example, a die whose balance lies at 16.7 keeps bit 0 at code 17, since 16.5 is below the
balance, where the old search cleared it and ended on 16.

The logic has a new output, half, with the timing of srch (high through counts 12 to 15 of each trial, low in
reset and in every other state). It reaches the DAC through two kit inverters like every other control. It is a
pin of its own rather than srch because the comparator bench drives cal and srch itself and holds the half unit
off, so that it still measures the latch's own offset. The idle logic of the DC benches holds half low, as the
ready state does.

| Net | Added in |
|---|---|
| half (output, after srch) | rtl/asstrim_ctrl.sv, circuits/ctrl.sp |
| half_in, half, half_b | asstrim_analog in circuits/asstrim.sp, with 5 fF of wire on half and half_b |
| half, half_b (ports, before dacp) | circuits/dac.sp |
| half (held low) | benches/idle_logic.sp; the comparator bench drives it to 0 V |

## The half unit on dacn was too slow

The first version left the half unit on vss in closed loop and added it to dacn through each open phase (runs on
commit d20b2c2, the same benches as below). The search then found the ideal code in all five code-error runs at tt
and ss_cold, but at ff_hot with +3.6 mV forced it chose 10 for a balance at 10.65, and one of 8 mismatch samples at
tt chose 18 for a balance at 18.56. Both balances lie more than 0.05 code above the middle of the step.

To see how far the unit really moves a decision, we ran the comparator bench with the half unit switched with cal
and srch (a copy of the bench made for this check, not kept). The trip moved from -35.35 uV to +191.7 uV at tt and
to +191.6 uV at ff_hot, where half a code at code 16 is about 300 uV, so the unit counted as 0.38 code. The cause
is the dacn mirror (4/16 diode and copy, about 1 pF of gate). At the DAC's few hundred nanoamps its pole is near
100 ns, so a step on dacn reaches the fold late and only part of its charge is in the first stage when the latch
is strobed. At high codes dacn carries fewer units and the lag grows.

The half unit now sits on dacp in closed loop and is taken off it through each open phase, with a fixed unit on
dacn to balance it. dacp reaches the fold through xmlim with no mirror, so the step is there within a nanosecond.
The same check gave +262.1 uV at tt and +262 uV at ff_hot, against -35.25 and -50.75 uV with the unit held off,
a move of 0.495 code at tt and 0.504 code at ff_hot. Each side of the DAC now carries one more unit of common-mode
current (about 22 nA), and the supply 44 nA more.

## Sign check

We held codes 16 and 17 at tt (nominal, extracted core, -0.6 mV forced at the OTA input, commit 7dbc191) with
the held-point routine of the benches, once as they stand and once with the idle logic's half source set to vdd.
The second case is a check made for this note and is not a bench.

| Code | V(B) - V(A), half low | V(B) - V(A), half high |
|---|---|---|
| 16 | +0.581 mV | +0.879 mV |
| 17 | -0.019 mV | +0.284 mV |

The step is 0.600 mV, and the half unit moves the balance by +0.495 code at 16 and +0.504 code at 17, the way a
lower code does. A decision taken with half high is therefore the decision at c - 1/2. The first version gave
+0.492 and +0.501 code here, since a held point has no lag.

## Runs

Every run below is on commit 7dbc191, with the extracted core and the other blocks as schematics.
`signoff sim signoff/asstrim.toml code_error --corner tt -j 2` gave:

| Offset forced | Code | Ideal | Signed error | V(B) - V(A) at the code |
|---|---|---|---|---|
| -7.8 mV | 28 | 28 | 0 | +0.252 mV |
| -4.2 mV | 23 | 23 | 0 | -0.163 mV |
| -0.6 mV | 17 | 17 | 0 | -0.019 mV |
| +3.6 mV | 10 | 10 | 0 | +0.172 mV |
| +7.8 mV | 4 | 4 | 0 | -0.249 mV |

Every run found the ideal code, two of them on the code below the balance and three on the code above it. The
-0.6 mV run chose 16 before the change. The same bench at the other corners (`--corner ss_cold`, then
`--corner ff_hot`):

| Offset forced | ss_cold: code, ideal, signed error | ff_hot: code, ideal, signed error |
|---|---|---|
| -7.8 mV | 28, 28, 0 | 28, 28, 0 |
| -4.2 mV | 23, 23, 0 | 23, 23, 0 |
| -0.6 mV | 17, 17, 0 | 17, 17, 0 |
| +3.6 mV | 10, 10, 0 | 11, 11, 0 |
| +7.8 mV | 4, 3, +1 | 4, 4, 0 |

At ss_cold with +7.8 mV, codes 3 and 4 leave +0.297 and -0.300 mV, so the balance lies 0.003 code below the middle
of the step and either code is as near. The search took the upper one.

`signoff sim signoff/asstrim.toml mismatch --corner tt --samples 8 -j 2` gave:

| Sample | Code | Ideal | V(B) - V(A) at the code below | at the code | at the code above |
|---|---|---|---|---|---|
| 1 | 15 | 15 | +0.579 mV | +0.007 mV | -0.722 mV |
| 2 | 16 | 16 | +0.665 mV | +0.027 mV | -0.549 mV |
| 3 | 17 | 17 | +0.605 mV | +0.014 mV | -0.611 mV |
| 4 | 19 | 19 | +0.346 mV | -0.270 mV | -1.006 mV |
| 5 | 16 | 16 | +0.955 mV | +0.186 mV | -0.435 mV |
| 6 | 19 | 19 | +0.566 mV | -0.052 mV | -0.769 mV |
| 7 | 17 | 17 | +0.883 mV | +0.278 mV | -0.375 mV |
| 8 | 15 | 15 | +0.456 mV | -0.127 mV | -0.782 mV |

Every sample found the ideal code, three of them (4, 6 and 8) on the code above the balance. Sample 4, whose
balance lies 0.06 code above the middle of its step, is the one that the first version sent to 18. VREF after trim
spans 1149.8 to 1155.3 mV with a mean of 1152.4 mV and a sigma of 2.11 mV. The added devices change the kit's
mismatch draws a little, so VREF before trim differs by a few millivolts from the first version's run, sample by
sample, while the nominal point moved by 0.03 mV.

The benches that hold a code or drive the switches themselves are unchanged (tt unless named):

| Bench, figure | Before (CI run on 1f79410) | Now |
|---|---|---|
| comparator, offset_uv (`--samples 0`) | -35.4 uV | -35.25 uV |
| comparator at ff_hot, offset_uv (`--samples 0`) | -50.8 uV | -50.75 uV |
| trim, range_mv | 9.23 mV | 9.23 mV |
| loop, phase margin | 56.4 deg | 56.5 deg |
| psrr, psrr_1k | 75.3 dB | 75.30 dB |
| vi_loop, phase margin | 72.9 deg | 73.04 deg |
| buffer_loop, phase margin with C_out alone and with 50 pF more | 77.2, 86.3 deg | 77.2, 86.28 deg |
| noise at 10 kHz | 45.8 nV/rtHz | 45.77 nV/rtHz |
| sc_load, error and kick | 0.69, 0.14 mV | 0.694, 0.143 mV |
| powerdown at ff_hot, supply current with en low | 0.113 uA | 0.113 uA |

The start-up at tt with a 10 us ramp (`signoff sim signoff/asstrim.toml startup --corner tt --at ramp_us=10`) now
chooses code 16 where it chose 15, so the nominal die's balance lies between 15.5 and 16. VREF is 1.1502 V against
1.1606 V, ready still rises 36.04 us after the ramp, and the supply current is 67.56 uA against 68.86 uA at code 15
(the same bench run on e7cd87a). VREF_core where the search begins is -1.87 mV from its final value, against
-1.46 mV on e7cd87a and -1.64 mV with the first version. The row was already missed and is pending. The waveforms
agree within 1 mV up to the start-up clamp's release, about 8.5 us after the ramp, which comes a little later with
each string added on the DAC's unit mirror (24 more gates of 0.42/8 in all). The recovery from there is the same
but later, and it is about 0.4 us behind when the search begins.

At ss_cold the same start-up bench (`--corner ss_cold --at ramp_us=10`) chooses code 16, and ready rises at
36.04 us. VREF_core where the search begins is -33.4 mV from its final value (-35.3 mV in the CI run).

## Box coefficient at tt from a false point

The tempco bench at tt (`signoff sim signoff/asstrim.toml tempco --corner tt`) holds code 16 and gives 23.17 ppm/C
and a bow of 1.93 mV, against 13.24 ppm/C and 1.04 mV at code 15 on e7cd87a (same bench). The figures are not the
circuit's. From -40 to -20 C the sweep lands on a false point inside R_filt, where VREF sits about 1.1 mV below
VREF_core. The middle of R_filt is only 0.32 mV from VREF there, within the 2 mV that the sweep accepts, so the
point is kept. Solved again at -39.99 C from the same node set, VREF is 1148.19 mV and VREF_core 1148.21 mV, where
the kept point had 1147.04 mV. A continuation from -35 to -20 C stays on the false branch, but VREF_core on it
(1148.46 to 1149.16 mV) follows the sound points on either side. With VREF taken as VREF_core less the 0.015 mV
seen at the sound points, the curve spans 1148.19 to 1150.37 mV, about 15 ppm/C. This estimate comes from a check
deck made from the bench's own sweep deck and is not a bench figure.

The sweep now solves each temperature from its nearest solved neighbour (doc/notes/tempco-sweep-fallback.md). In
the CI run of 2026-12-26 on cbc96eb the tempco bench at tt holds code 16 and gives 15.17 ppm/C and a bow of
1.22 mV, and every accepted point of the sweep drops the same voltage across each unit of R_filt (20 to 40 uV in
all), as a true point must.

## In CI

The same CI run gives the search's codes at every corner. All 30 mismatch samples at tt chose their ideal code,
and so did the nine code-error runs at -4.2, -0.6 and +3.6 mV at the three corners. The start-up runs with -8 mV
forced chose the ideal code at every corner, and those with +8 mV forced chose it at ff_hot and one above it at
tt and ss_cold, where the held points put the balance at code 3.32 and 3.21. The sigma of VREF after calibration
is 2.84 mV, against 4.58 mV in the run before the half unit.

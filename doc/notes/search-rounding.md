# Search rounded down

## What failed

Each trial of the successive approximation asked whether its own code was above the balance point, so the search
ended on the highest code that left V(B) - V(A) positive. That is the code below the balance, not the nearest one.
In the CI run on 1f79410, 19 of 30 mismatch samples and 6 of 15 code-error runs chose one code below the ideal code
(the code whose held operating point leaves the smallest |V(B) - V(A)|), and none chose one above. The trimmed
VREF's mean sat about half a step (4 to 5 mV at VREF) high.

## Fix

Each decision is now taken half a code lower, in the DAC and the logic together. Code c puts c units on dacp and
32 - c on dacn, so a code moves two units of dacp - dacn, and one unit is half a code. The DAC has one more unit,
a string like bit 0's, with its own pair of switches:

| Phase | half | Half unit goes to | dacp - dacn, in units | Decided as code |
|---|---|---|---|---|
| closed loop, every state | low | vss | 2c - 32 | c |
| open phase of a trial | high | dacn | 2c - 33 | c - 1/2 |

The closed-loop balance of every code is unchanged, and so are the trim, the reach and every held-code bench. A
trial keeps its bit when c - 1/2 is at or below the balance, so the last code kept is the one nearest it.

The logic has a new output, half, with the timing of srch (high through counts 12 to 15 of each trial, low in
reset and in every other state). It reaches the DAC through two kit inverters like every other control. It is a
pin of its own rather than srch because the comparator bench drives cal and srch itself and must hold the half unit
off, so that it still measures the latch's own offset. The idle logic of the DC benches holds half low, as the
ready state does.

| Net | Added in |
|---|---|
| half (output, after srch) | rtl/asstrim_ctrl.sv, circuits/ctrl.sp |
| half_in, half, half_b | asstrim_analog in circuits/asstrim.sp, with 5 fF of wire on half and half_b |
| half, half_b (ports, before dacp) | circuits/dac.sp |
| half (held low) | benches/idle_logic.sp; the comparator bench drives it to 0 V |

## Sign check

We held codes 16 and 17 at tt (nominal, extracted core, -0.6 mV forced at the OTA input, on d20b2c2) with the
held-point routine of the benches, once as they stand and once with the idle logic's half source set to vdd. The
second case is a check made for this note and is not a bench.

| Code | V(B) - V(A), half low | V(B) - V(A), half high |
|---|---|---|
| 16 | +0.583 mV | +0.879 mV |
| 17 | -0.017 mV | +0.284 mV |

The step is 0.600 mV, and the half unit moves the balance by +0.501 code at 17 and +0.492 code at 16, the way a
lower code does. A decision taken with half high is therefore the decision at c - 1/2.

## Runs

Every run below is on commit d20b2c2, with the extracted core and the other blocks as schematics.
`signoff sim signoff/asstrim.toml code_error --corner tt -j 2` gave:

| Offset forced | Code | Ideal | Signed error | V(B) - V(A) at the code |
|---|---|---|---|---|
| -7.8 mV | 28 | 28 | 0 | +0.254 mV |
| -4.2 mV | 23 | 23 | 0 | -0.161 mV |
| -0.6 mV | 17 | 17 | 0 | -0.017 mV |
| +3.6 mV | 10 | 10 | 0 | +0.174 mV |
| +7.8 mV | 4 | 4 | 0 | -0.247 mV |

Every run found the ideal code, two of them on the code below the balance and three on the code above it. The
-0.6 mV run chose 16 before the change.

`signoff sim signoff/asstrim.toml mismatch --corner tt --samples 8 -j 2` gave:

| Sample | Code | Ideal | V(B) - V(A) at the code | at the code above |
|---|---|---|---|---|
| 1 | 15 | 15 | +0.008 mV | -0.724 mV |
| 2 | 16 | 16 | +0.034 mV | -0.542 mV |
| 3 | 17 | 17 | +0.019 mV | -0.604 mV |
| 4 | 18 | 19 | +0.343 mV | -0.275 mV |
| 5 | 16 | 16 | +0.192 mV | -0.431 mV |
| 6 | 19 | 19 | -0.038 mV | -0.751 mV |
| 7 | 17 | 17 | +0.281 mV | -0.373 mV |
| 8 | 15 | 15 | -0.124 mV | -0.779 mV |

Seven samples found the ideal code, two of them (6 and 8) on the code above the balance. Sample 4's balance lies
0.055 code (34 uV at the input) above the middle of its step, which is the size of the latch's offset, and it chose
one below. VREF after trim spans 1149.6 to 1157.8 mV with a mean of 1153.7 mV and a sigma of 2.75 mV.

The benches that hold a code or drive the switches themselves are unchanged, as they should be:

| Bench at tt | Before (CI run on 1f79410) | Now |
|---|---|---|
| comparator, offset_uv (`--samples 0`) | -35.4 | -35.35 |
| trim, range_mv | 9.23 | 9.23 |
| psrr, psrr_1k_db | 75.3 | 75.29 |
| loop, pm_deg | 56.4 | 56.43 |
| powerdown at ff_hot, idd_off_ua | 0.113 | 0.113 |

The start-up at tt with a 10 us ramp (`signoff sim signoff/asstrim.toml startup --corner tt --at ramp_us=10`) now
chooses code 16 where it chose 15, so the nominal die's balance lies between 15.5 and 16.
VREF is 1.1502 V against 1.1606 V, and ready still rises 36.04 us after the ramp. The same bench run on e7cd87a
gave code 15 and a supply current of 68.86 uA, and it now gives 67.54 uA at code 16. VREF_core where the search
begins is -1.64 mV from its final value against -1.46 mV on e7cd87a. Both miss the 1 mV row, which is pending.
The two waveforms agree within 0.4 mV up to the clamp's release about 8.5 us after the ramp, part by 3 mV there,
and come back within 1 mV of each other 1 us later. The cause of that shift was not traced.

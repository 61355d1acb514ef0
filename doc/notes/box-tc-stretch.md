# Box coefficient at tt over the 12 ppm/C stretch

Once the trim DAC's step stopped drifting with temperature (doc/notes/dac-gm-tracking.md), the box coefficient at
tt, code 16, sat at 15.17 ppm/C in the CI runs of cbc96eb to dfd0b4f, over the specification's 12 ppm/C stretch at
typical. By the hand estimate in doc/notes/dac-gm-tracking.md, the old drifting step had lent the core a falling slope of
roughly 12 uV/K at VREF, and the first-cut resistor counts had put the zero slope where the two cancelled.

## Cause

The held sweep at tt (CI run of dfd0b4f) rises 1.65 mV from -40 to 0 C and is flat to slightly falling above 40 C,
so a residual positive slope sits on the bow of 1.22 mV. Taking a straight slope off that curve, by hand on the
sweep points, gives these box coefficients at tt, ss_cold and ff_hot:

| Slope taken off | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 15.17 | 11.07 | 28.03 |
| 4 uV/K | 12.94 | 9.54 | 24.55 |
| 8 uV/K | 10.92 | 11.48 | 21.07 |
| 12 uV/K | 9.18 | 13.50 | 17.59 |

The PTAT term, (R2/R1)·VT·ln 8 through M3's copy of the core current, is about 0.40 V at 27 C and rises 1.34 mV/K,
so 8 uV/K is 0.6% of it. R2 and R1 are whole units of the drawn row (R2/R1 = 7.5), and one unit more or less moves
the ratio by 7%, so the ratio cannot give 0.6%.

## Fix

M3, a single 34/8 device beside M1 and M2 in circuits/mirror.sp, is drawn 0.6% narrower (33.8/8), so the current
into R2 and Q_out, and with it the PTAT weight at VREF, falls by 0.6%. VREF at 27 C falls by about 2.4 mV. This is
the first attempt recorded against the stretch.

`signoff sim signoff/asstrim.toml BENCH --corner C` on b2d7435 with M3 at 33.8 um:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| tempco, box_ppm (before) | 10.39 (15.17) | 12.07 (11.07) | 19.93 (28.03) |
| tempco, vref_v | 1.1479 | 1.1465 | 1.1491 |
| tempco, bow_mv | 1.226 | 1.401 | 0.844 |
| startup_offset_n8, box_ppm (before) | 29.57 (33.85) | | 34.10 (39.03) |
| startup_offset_p8, box_ppm (before) | | | 10.97 (17.92) |

The chosen codes stayed the same (16, and 28, 29 and 4 in the offset runs), and the thin margin of the -8 mV run at
ff_hot grew from 1 to 6 ppm/C.

The CI run of bd03dac, which carries the change, gave the same box coefficients (10.39, 12.07 and 19.93 ppm/C), VREF
of 1.1478, 1.1457 and 1.1492 V once ready, the same codes in all 30 mismatch samples and sigma 2.82 mV, and every
locked row met. The code-error run at +3.6 mV at ff_hot chose code 10 against an ideal 11, one code below and within
the row's limit, where it had chosen 11 before. The stretch of 12 ppm/C at typical is met with one attempt.

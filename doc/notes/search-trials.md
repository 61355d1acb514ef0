# Search trials in closed loop

The first search held VG once and ran all five trials open. The first stage's output X1 has nothing on it but
the second stage's gates, so in open loop it integrates, and each trial started where the previous one had
pushed it. The search ended near code 16 whatever the offset.

Each trial is now 16 cycles of its own. The first two run closed at the previous trial's code while that
decision comes through the two synchroniser flops, then the decided bit and the new trial bit are applied
together and the loop runs closed for ten more cycles, so X1 starts from the balance of the code under test.
The last four cycles are open (hold, inputs shorted, Miller capacitor out) and the latch is strobed in the
last, after 600 ns of open loop. The final decision is applied in closed loop two cycles after the last
strobe, and ready follows 16 cycles later. With a 64-cycle settle, ready comes 165 cycles after the pins are
released (33 us).

Runs on the schematic at tt (`signoff sim signoff/asstrim.toml code_error --corner tt`, and `mismatch` with
4 samples), each code against the ideal one from the held operating points:

| Case | Code | Ideal | V(B) - V(A) at the code, mV |
|---|---|---|---|
| +7.8 mV forced | 4 | 4 | |
| -7.8 mV forced | 28 | 28 | 0.144 |
| -0.6 mV forced | 16 | 17 | 0.594 (code 17 leaves -0.030) |
| sample 1 | 16 | 17 | 0.571 (code 17 leaves -0.053) |
| sample 2 | 15 | 15 | 0.245 |
| sample 3 | 18 | 19 | 0.463 (code 19 leaves -0.157) |
| sample 4 | 18 | 19 | 0.322 (code 19 leaves -0.291) |

Sample 3 is the one whose first search stopped at 17. Every chosen code is the highest that leaves V(B) - V(A)
positive, so the search rounds down, as a successive approximation does, and the ideal code (the nearest) is
one above it whenever the balance lies in the upper half of a step. That is within the one step allowed.
The residue after trim is then spread over a whole step either way, so the sigma of VREF does not change,
but its mean sits about half a step (4.5 mV at VREF) above the centred value.

A half unit on the DAC now moves each decision half a code down, so the search ends on the nearest code
(doc/notes/search-rounding.md).

## Droop of VG in the open phase

After the OTA's second stage was cut to 6 uA, the tempco bench at ff_hot gave a VG droop of +2.41 mV against
the 2 mV row (tt -0.60, ss_cold -0.51). The waveform of one trial showed a -0.5 mV step at opening and then a
rise that grew through the open phase as oout swung away from VG, about 30 nA on the 7 pF of VG: the
subthreshold leakage of the 0.15 um hold switches across a growing VDS at 85 C. With L = 0.35 um the droop
is -0.97, -0.95 and -0.94 mV at tt, ss_cold and ff_hot, now mostly the opening step, and the loop's margin
is 59.0, 62.4 and 62.1 deg.

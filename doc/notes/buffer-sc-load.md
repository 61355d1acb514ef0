# VREF under the switched-capacitor load

## What failed

The sc_load bench (schematic, 50 fF charged from vref for 750 ns each 1 us, code 16 held) gives these figures
against 1.1 mV for the mean shift and 0.56 mV for the deviation 700 ns after each charge edge:

| Corner | Mean shift | Deviation at the sample | Deepest dip |
|---|---|---|---|
| tt | 1.42 mV | 0.71 mV | 3.32 mV |
| ss_cold | 1.76 mV | 1.03 mV | 3.61 mV |
| ff_hot | 1.12 mV | 0.40 mV | 3.02 mV |

## Cause

A single-stage follower has an output resistance of 1/Gm, so the 57 nA that the load draws on average shifts VREF
by 57 nA over Gm, about 40 uS at 4.3 uA. Each 57 fC kick drops C_out by about 3 mV and recovers with a time constant
of C_out/Gm, near 0.5 us. For a sample taken 700 ns after the kick, 20 pF is already close to the best C_out, so
neither figure improves without more Gm.

## Fix

None yet. Both rows need 1.3 to 1.6 times the buffer's current, which fits once the OTA is cut to its 18 uA budget.
Until then both rows stand in signoff/pending.

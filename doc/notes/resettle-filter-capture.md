# The filter kept an unsettled VREF_core after the search

## What failed

With +8 mV forced at ss_cold the search chose code 8, and VREF was 1.1256 V when ready rose against a final
1.1314 V, so it entered its 0.5% band only at 59.14 us, against 40 (startup_offset_p8 bench, ss_cold, 10 us ramp,
extracted core with the other blocks as schematics). The ff crossing at 85 C and 1.98 V with high resistors failed
the same way at 59.22 us (make crossings).

## Cause

The last code is applied when the search releases, and ready, which opens the filter's bypass, rose 16 cycles
(3.2 us) later. The trials had moved the code by eight and then by two, so VREF_core was still rising: 1.1277 V two
microseconds before ready and 1.1315 V four microseconds after it (the same run's saved waveforms). The bypass
opened on about 1.126 V, and from then on C_filt charged toward VREF_core only through R_filt, with a time constant
near 300 us.

## Fix

The logic waits 32 cycles after the release before it raises ready, so ready now comes 36.04 us after the end of
the supply ramp at every corner. The same run then settles at 36.04 us with VREF at 1.1313 V when ready rises, and
the ff crossing at 36.04 us with VREF at 1.1493 V against 1.1498 V.

# Operating point at ss_cold with the buffer in

## What failed

With the buffer in, the operating point at ss_cold failed in dynamic and true gmin stepping and in source stepping,
and ngspice fell back to its transient operating point. That fallback runs 10 us, while vfilt charges through
R_filt with a 300 us time constant, so it left vfilt at 0.03 V and the buffer off. The noise bench
(`signoff sim signoff/asstrim.toml noise --corner ss_cold`, schematic) printed 14.3 nV/rtHz from that state and
judged the row met, because it does not look at VREF. The psrr deck and a copy of the buffer loop bench failed the
same way. Node sets on the buffer's inner nodes helped in some decks and not in others, so they are no fix.

## Cause

The failure comes from the Newton iterations of the whole circuit at -40 C, and it moves with small changes of the
buffer's bias sizes. The fallback itself is the hazard: it gives no error and leaves the filter's node uncharged.

## Fix

signoff/asstrim.toml sets `optran 1 1 1 10u 6m 0` for every simulation, so a failed operating point falls back to
a 6 ms transient, which settles vfilt. At ss_cold the psrr bench then gives VREF at 1.1485 V and 55.8 dB, and the
noise bench 59.2 nV/rtHz. The buffer loop bench checks that vfilt is within 1 mV of VREF_core and that VREF is in
range before it uses the operating point. The noise bench should make the same check.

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

## The operating point at ss_cold with the buffer at 7.4 uA

The first-cut buffer (3.7 uA tail) now converges at ss_cold from the shared node set of the analog part, by dynamic
gmin stepping. With the tail and signal devices twice as wide, the operating point at ss_cold fails again in
Newton, in dynamic and true gmin stepping and in source stepping, in every bench that takes it (sc_load, psrr,
buffer_loop, loop and noise, each run with `--corner ss_cold` on the schematic). At tt it converges by dynamic gmin
stepping and at ff_hot by plain Newton, in all five benches.

A scratch operating point of the whole IP at ss_cold (the sc_load deck unless named, no fallback) showed what does
and does not help. "Final" is the buffer as committed (four 40 um units a side, ten tail units, 7.4 uA), "eight
units" the same current in eight 20 um units a side, and "8.3 uA" the final signal devices with five tail units of
twice the width.

| Buffer | Start and options | Result |
|---|---|---|
| first cut (3.7 uA) | shared node set | converges |
| final | shared node set | fails |
| final | no node set at all, or only a, b, y, f and vg set, or only the buffer's nodes set | fails |
| final | core nodes at their ss_cold values (a, b 0.842, y 0.843, f 1.134, vg 0.2985, vrefc, vref, vfilt 1.149 V) | converges at the first Newton, in the sc_load and the psrr deck |
| eight units | shared node set, alone or with itl1 of 200, 500 or 1000, gminfactor of 2 or 3, gmin of 1e-11, abstol of 1e-11, rshunt of 1e12 or gshunt of 1e-12 | fails |
| eight units | shared node set with a, b and y at 0.84 V, or with the buffer's nodes at their ss_cold values, or without its buffer part | fails |
| eight units | no node set at all | converges by true gmin stepping |
| eight units | core nodes at their ss_cold values | converges at the first Newton |
| eight units with nine tail units (6.7 uA), or 35 um units | shared node set | fails |
| 8.3 uA | shared node set | fails, and converges by true gmin stepping with itl1 of 500 |

The shared node set holds a, b and y at 0.73 V and f at 1.15 V, which are typical values, while the junctions sit
at 0.84 V at -40 C. From there the outcome moves with buffer sizes that do not touch the core at DC, and with the
iteration limit, so no buffer size or option was found that fixes it. Only a start near the cold solution does.

## Fix

The 6 ms transient fallback in signoff/asstrim.toml stays, and it is what gives every ss_cold figure of these five
benches. It took 107 s in the psrr bench at ss_cold and 450 s in the sc_load bench, and no run of the five used it at
tt or ff_hot. A node set that follows the corner's temperature (the core nodes at their ss_cold values) would remove
the need for it, since the exact values converge at the first Newton.

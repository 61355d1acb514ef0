# Supply rejection with fast devices on a low supply

## What failed

At ff, 85 C and 1.62 V with low resistors the rejection at 1 kHz was 44.3 dB against the specification's 45
(psrr bench, `make crossings`, extracted core). The locked corners had room to spare, 73.5, 63.4 and 76.9 dB at tt,
ss_cold and ff_hot in the CI run.

## Cause

We ran the psrr bench's own deck for that crossing by hand, with the AC printed at 1 kHz on the inner nodes and with
zero-volt sources in the drains of M3, M4 and MF:

| Node or branch | Per volt of supply at 1 kHz |
|---|---|
| VREF_core | -39.7 dB |
| vfilt | -44.6 dB |
| A and B | -85 and -78 dB |
| f (the V-I loop's input) | -28.4 dB |
| M3's drain current | 222 nA |
| MF's drain current | 68 nA |
| M4's drain current | -34 nA |

The core loop holds A and B still, and VG follows the supply, so M1, M2 and M3 keep their gate drive. What moves
VREF_core is M3's output conductance. M3 works at 0.47 V of VSD (VREF_core under a 1.62 V supply) while M1 and M2
see 0.98 V, and their operating points give 0.40 and 0.20 uS. The core loop can only hold the current of M1 and M2,
so the difference of about 0.2 uS reaches R2 and Q_out, about 46 kOhm, which is the -40 dB seen at VREF_core. Q3's
branch adds little (M4 and MF nearly cancel). The filter's pole sat near 0.6 kHz with low resistors, so it took only
5 dB off at 1 kHz.

When MF went from one unit to two (doc/notes/vi-headroom.md), the same crossing lost 7.7 dB. That change moved
MF's and M4's operating points and so their share of the supply current, but we did not split the earlier figure
into its parts.

## Fix

R_filt is now 28 units instead of 14 (about 20.6 MOhm), which puts the filter's pole near 0.26 kHz. The crossing
gives 48.5 dB, and the locked corners 75.0, 65.4 and 77.4 dB at tt, ss_cold and ff_hot (psrr bench, `signoff sim`,
extracted core). Noise at 10 kHz falls with it, 57.7 nV/rtHz at ff_hot against 86.2 before (noise bench, ff_hot).
Start-up still settles at 36.04 us at every corner with the 10 us ramp, because the bypass holds vfilt until ready
(startup bench, tt, ss_cold and ff_hot).

## Not done

Matching the drains would remove the cause itself. A res_xhigh_po string of R2's value in series with M1 and M2
would put their drains within a junction drop of VREF_core at every temperature and corner, because it carries the
same PTAT current. It would also change the ratio of M3 to M1 by about 1% (11.72 against 11.84 uA at this
crossing), which by a hand estimate moves the zero-slope condition by about 13 ppm/C, and R2 can only be refitted by whole 20.6 kOhm
units. A cascode on M3 has no room at 1.62 V. Both were left, and neither was run.

## What the longer R_filt changed in the benches

- The held-code sweeps read the middle of R_filt to spot false points, which is now unit 14 of 28.
- At ss_cold the sc_load bench's operating point fails and ngspice falls back to a transient. With 6 ms of it,
  vfilt ended 1.9 mV from VREF_core, over the bench's 1 mV check, and the bench gave no figure (sc_load, ss_cold).
  12 ms left 1.2 mV and 30 ms the same 1.2 mV (a hand run of the same deck), while an operating point solved from
  every node gives 27 uV (tempco bench, ss_cold, held point). The check still has to catch an uncharged filter,
  about 1 V off, so it now allows 5 mV.
- The CI run with a 12 ms fallback took 2004 s against 1495 s before. Most of it was held operating points at tt
  that now failed Newton and took the fallback, about 50 s each, and stopped about 1 mV from the point that gmin
  stepping finds once every inner node of R_filt is in the shared node set (a hand run of the code_error bench's
  held point at code 28, 5 s). The shared node set now holds those nodes, and the fallback is back at 6 ms.

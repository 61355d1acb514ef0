# VREF under the switched-capacitor load

## What failed

The sc_load bench (schematic, 50 fF charged from vref for 750 ns each 1 us, code 16 held) gave these figures with
the first-cut buffer (3.7 uA tail), against 1.1 mV for the mean shift and 0.56 mV for the deviation 700 ns after
each charge edge:

| Corner | Mean shift | Deviation at the sample | Deepest dip |
|---|---|---|---|
| tt | 1.42 mV | 0.71 mV | 3.32 mV |
| ss_cold (1.62 V) | 1.76 mV | 1.03 mV | 3.61 mV |

## Cause

A single-stage follower has a closed-loop output resistance of 1/gm of its input pair, so the load's average draw
(57 nA at tt, a little more on the high-capacitance corner) shifts VREF by that current over gm. An operating point
of the whole IP gave 43 uS on each side of the pair at tt and 40 uS at ss_cold, where the tail carries only 2.8 uA.
Each 57 fC kick drops C_out by about 3 mV and recovers with a time constant of C_out/gm. Both rows therefore follow
gm, and in weak inversion gm follows the tail current.

## Fix

The tail, the input pair, the cascodes and the mirror are all twice as wide, so the current densities and every
node voltage stay where they were, and the tail carries 7.4 uA at tt. The bias branches are unchanged. The pair's gm
is 89 uS on each side at tt (operating point of the whole IP). Results of the sc_load bench (schematic):

| Corner | Mean shift | Deviation at the sample | Deepest dip |
|---|---|---|---|
| tt | 0.694 mV | 0.143 mV | 2.92 mV |
| ss_cold (1.62 V, -40 C) | 0.855 mV | 0.194 mV | 3.06 mV |
| ff_hot (1.98 V, 85 C) | 0.548 mV | 0.056 mV | 2.80 mV |

At ss_cold the operating point only comes from the transient fallback (see the note on the buffer's operating
point), which left vfilt 0.4 mV below VREF_core at the start of the run. Without that fallback the same run
started from ngspice's own 10 us transient, with VREF at 36 mV and vfilt at 43 mV against 1.143 V on VREF_core.
The bench now refuses a run whose vfilt is more than 1 mV from VREF_core or whose VREF is outside 0.9 to 1.5 V, so
such a start gives no figure.

The price is 3.7 uA of supply current (see the note on the buffer's supply current). The other figures of the
buffer with the wider devices:

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Loop gain at DC | 82.9 dB | 79.7 dB | 84.1 dB | buffer_loop bench |
| Phase margin, C_out alone | 77.2 deg | 79.3 deg | 70.0 deg | buffer_loop bench |
| Phase margin, 50 pF added | 86.3 deg | 86.8 deg | 83.3 deg | buffer_loop bench |
| Open-loop gain at 1.15 V input | 81.6 dB | 78.6 dB | 82.7 dB | buffer alone with a stand-in core diode |
| Open-loop gain at 1.27 V input (1.20 V at ff_hot) | | 72.2 dB | 82.6 dB | the same |
| Own supply rejection at 1 kHz | 83.3 dB | 78.9 dB | 82.3 dB | the same |
| Input noise at 10 kHz | 36.8 nV/rtHz | 32.3 | 40.9 | the same |
| Systematic offset | 15 uV | -18 uV | 0.41 mV | operating point of the whole IP |

The offset sigma is 0.40 mV over 12 seeds (tt, buffer alone, mismatch only, seeds 1 to 12). At ss_cold with a
1.27 V input the output-side PMOS cascode keeps 0.165 V of VSD against a VDSAT of 0.052 V.

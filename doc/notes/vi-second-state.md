# Low states of the loop with a high trim code held

At ss_cold a held code far above 16, with the offset that it cancels forced at the OTA input, had operating points
with VREF_core between 0.78 and 0.92 V beside the working point near 1.12 V. They are real states of the circuit,
not false points of the solver, and the V-I loop is not what holds them. The cause is the trim DAC, whose current is
flat, against the OTA's first stage, whose bias follows VG. The OTA now limits what the DAC can source into its
folding node and turns any excess around (circuits/ota.sp, xmlim and xmfb).

## What the state looks like

The trim bench at ss_cold stopped at code 31 with -9 mV forced, VREF_core 0.807 V. A hand operating point of the same
deck (code 31, -9 mV, from the bench's node set of code 16) gives:

| Node or device | Working point, code 16 | Low state, code 31 |
|---|---|---|
| VREF_core | 1.149 V | 0.807 V |
| V(B) - V(A) | -0.03 mV | -13.5 mV |
| VG | 0.299 V | 0.462 V |
| OTA tail (ten fingers) | 3.75 uA | 0.42 uA |
| dacp side sinks (ten fingers) | 3.84 uA | 0.45 uA |
| DAC current into dacp | 0.33 uA (16 units) | 0.48 uA (31 units) |
| xmcb, xmca | 1.96 uA, 1.97 uA | 1e-18 A, 1e-12 A |
| dacp, cs | 0.561 V, 1.154 V | 1.079 V, 1.071 V |
| x1 | 0.881 V | 0.997 V |
| V-I loop tail | 1.21 uA | 97 nA |
| vgf, f - VREF_core | 0.120 V, -14.6 mV | 0.183 V, -6.4 mV |

The V-I loop is still balanced in the low state. Its tail is a copy of M1 and has fallen with the core, but the tail
device keeps 0.134 V of VDS against 0.042 V of VDS,sat, so the pair has not lost its tail. vgf sits higher than at the
working point because IF is lower (1.06 against 1.49 uA), so MF and the DAC units carry less, not more.

What breaks is the OTA's first stage. Its bias comes from VG and has fallen to about a ninth, while the DAC, a copy of
MF, has fallen only to three quarters. At code 31 the DAC sources more into dacp than the dacp sinks can take, so
dacp rises to the common source, the pair's dacp side and xmcb shut, the load mirror has no current, and x1 is left
floating. Nothing then pulls VG back down.

Runs from the low state's node set (hand operating points, ss_cold) show that the DAC's excess, not the forced
offset, holds it:

| Code, forced offset | VREF_core |
|---|---|
| 16, -9 mV | 1.279 V (working point with the offset uncancelled) |
| 31, 0 mV | 0.807 V |
| 24, -4.8 mV | 0.781 V |
| 20, -2.4 mV | 1.145 V |
| 0, +9.6 mV | 1.166 V |

## Real state or false point

A transient of 400 us from the low state, with code 31 and -9 mV held (hand run, ss_cold), stays at 0.807 V for the
first 20 us. A 200 nA, 2 us pulse that lifts VG only moves it to 0.786 V, and it is back at 0.805 V 8 us later and
still there at 400 us. A pulse of the other sign starts a slow drift down to 0.739 V, where the start-up injector
fires at 186 us and the loop reaches the working point (1.119 V). So the state is held by the circuit itself. A
transient from power-up does not go there, because the search applies far codes only with the core already at its
working point, but a held code that is disturbed far enough stays there.

The core makes the state easy to reach. Q3 carries four times IF, and its two R3 feed A and B with a current that
does not follow the core's. With an offset at the OTA input the core's own current therefore falls far faster than
IF: in the low state of the first attempt below, M1 carries 0.96 uA against 5.24 uA at the working point, while IF
falls only from 1.49 to 1.13 uA (hand operating points, ss_cold). A flat DAC current becomes a larger offset as the
OTA's bias falls, which lowers the bias further.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1. xmlim, a copy of xmcb (8/2) from dacp to foldb, its gate on nbc | hand operating points, ss_cold, code 31 with -9 mV, from the low state's node set | a low state at VREF_core 0.864 V: the stage is alive (xmcb 0.33 uA) but the DAC is cut at 0.365 uA, about a third of the tail (0.98 uA), which is still enough to hold the core down; at 2/2 and 3/2 the state is gone but code 31 is cut at the working point (VREF_core 1.201 and 1.159 V, dacp 1.45 and 1.35 V) |
| 2. attempt 1 with xmfb, an NMOS diode from dacp into the dacn mirror | trim bench, ss_cold | VREF_core 0.898 V at code 31; xmfb carries 18 nA, because dacp only reaches 1.26 V against dacn at 0.58 V, below its threshold |
| 2b. xmfb as an lvt diode | hand operating point, ss_cold, from code 16's node set | VREF_core 0.922 V with the DAC not cut at all (xmlim passes all 0.539 uA): a low state of the flat DAC itself at 42% of the tail |
| 3. xmlim at 5/2, xmfb lvt 1/1 | trim bench, ss_cold | reach met, 10.73 mV; codes 31, 28 (-7.2 and -7.8 mV) and 22 (-4.2 mV) reach the working point from code 16's node set and from both low states' node sets (hand operating points) |

With attempt 3 xmlim can pass about 1.6 times the DAC's code-31 current at ss_cold and -40 C, and the code-31 point is
the same with xmlim at 8/2 (VREF_core 1.11944 V both ways), so the limit does not touch the trim in normal operation.
Once the stage's bias falls below about 60% the DAC is cut, and the excess lifts dacp until xmfb turns it into the
dacn mirror, which pulls it out of foldb. A starved stage therefore sees the DAC pull VG down. A transient from the
old low state with every node held there (code 31, -9 mV, ss_cold, .ic of all 433 nodes) is at 0.907 V after 5 us,
without the start-up injector (VG never falls below 0.19 V), and is within 1 mV of 1.119 V from 30 us on.

## Results with attempt 3

| Run | Figure |
|---|---|
| trim, ss_cold | reach 10.73 mV (shift 10.73 mV at code 0, -10.87 mV at code 31) |
| trim_step, ss_cold | step 696.6, 604.0 and 565.0 uV at -40, 27 and 85 C, drift 15.3% |
| trim_step, tt and ff_hot | no value: the bench refuses code 31 at -40 C, where V(B) - V(A) is -2.29 and -3.06 mV against its 2 mV check, with the loop settled (oout within 2 nV of VG) and VREF_core at 1.113 V at tt |
| code_error, ss_cold | codes 28, 22, 16, 10 and 4 against ideal 27, 22, 17, 11 and 5 at -7.8, -4.2, -0.6, 3.6 and 7.8 mV, at most one code |
| tempco, tt | box coefficient 7.58 ppm/C, code 15, as before |
| tempco_offset_n8, tt | a value again: 152.7 ppm/C at code 28 (VREF 1.1395 to 1.1615 V), which is the step's drift |
| vi_loop, psrr and noise, tt | phase margin 64.1 deg, rejection at 1 kHz 72.2 dB, noise at 10 kHz 59.9 nV/rtHz |
| startup, tt, 10 us ramp | supply current 66.59 uA, settled 32.84 us from the ramp's end, code 15 |
| startup_offset_n8, ss_cold, 10 us ramp | code 28, and its held point now solves (VREF 1.1438 V); VREF is 1.1376 V when ready rises, 0.51% low, so no settle time, with the same transient as before the change |

With the reach points that the bench printed, its own figures give a step drift of 11.7% at tt (715.7, 640.7 and
609.6 uV) and 10.5% at ff_hot (752.7, 681.2 and 658.4 uV). The code-31 point at -40 C and tt is the same with xmlim at
8/2 (V(B) - V(A) -2.2886 against -2.2881 mV), so the limit does not shape the step.

Held codes 0 to 31 with the offsets they cancel, hand operating points: every code reaches the working point at
ss_cold (VREF_core 1.119 to 1.166 V, the OTA tail at 93 to 104% of code 16's). The same holds at two crossings for
codes 0, 4, 8, 12, 16, 20 to 30 in steps of two and 31: ss, 1.62 V, -40 C with low resistors (1.128 to 1.165 V) and
ff, 1.62 V, 85 C with low resistors (1.137 to 1.164 V). At the slow crossing the point of code 31 at exactly -40 C is
a false point of the solver (B at 3.65 V, A at -3.2 V), and 0.01 K away it is the working point (1.128 V); the
circuit before the change gives 0.921 V there and 0.787 V at code 26 on both sides of -40 C.

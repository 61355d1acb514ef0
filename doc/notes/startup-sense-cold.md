# Start-up sense stuck at its trip at ff and -40 C

## What failed

In the ff_hot temperature sweep with code 16 held, VREF was 1154.86 mV at -40 C against 1148.31 mV at -35 C. The
same operating points, repeated from the tempco bench's node set with the start-up nodes printed (ff, 1.98 V, code 16,
schematic), show why:

| Temperature (C) | VREF (mV) | sense (V) | injector gate (V) | VG (V) | OTA output (V) |
|---|---|---|---|---|---|
| -50 | 1173.64 | 0.722 | 1.133 | 0.6366 | 0.6443 |
| -45 | 1164.11 | 0.722 | 1.126 | 0.6427 | 0.6505 |
| -40 | 1154.86 | 0.722 | 0.998 | 0.6488 | 0.6534 |
| -35 | 1148.31 | 0.588 | 0.000 | 0.6541 | 0.6541 |
| -30 | 1148.61 | 0.489 | 0.000 | 0.6572 | 0.6572 |

At -40 C and below, the sense node is pinned at the first inverter's threshold and the injector is half on. Its
current into VG comes from the OTA through the hold switch, which drops 4.6 mV across it, and the OTA's inputs
stand 0.4 mV apart to supply it. G carries that to VREF as the 6.5 mV step.

It is a state of the circuit and not a false point. A transient of the same circuit at -40 C, with the code held and
the injector armed from the start of a 10 us ramp, never settles: VREF_core swings between 0.41 and 1.9 V for 40 us
while the injector switches on and off.

## Cause

The sense trips where its degenerated NMOS sinks the pull-up chain's current. That current grows with the supply and
with fast, cold devices. A DC sweep of VREF_core into the start-up block alone puts the trip at 1.155 V at ff,
1.98 V and -40 C, which is the running core's own value (1.053 V at 27 C and 0.987 V at 85 C at the same corner).
So at ff and cold the injector never lets go.

## Fix, not yet made

The trip needs margin below the running core at every corner and temperature and must stay above the core's low
states (up to 0.67 V). With two of the three degeneration segments the trip moves to 0.977 V at ff, 1.98 V, -40 C,
but it then reaches 0.629 V at ff, 1.62 V, 85 C and 0.661 V at ss, 1.62 V, 85 C, under the low states.

| Corner, supply, temperature | Trip, three segments (V) | Trip, two segments (V) |
|---|---|---|
| ff, 1.98 V, -40 C | 1.155 | 0.977 |
| ff, 1.98 V, 85 C | 0.987 | 0.829 |
| ss, 1.98 V, -40 C | | 1.055 |
| tt, 1.8 V, 27 C | 0.92 | 0.799 |
| ss, 1.62 V, -40 C | 0.86 | 0.779 |
| ss, 1.62 V, 85 C | | 0.661 |
| ff, 1.62 V, 85 C | | 0.629 |

The spread of 0.43 V comes from the pull-up chain, whose current follows the supply, so a resistor count cannot
place the trip inside the window. The pull-up needs a current that does not follow the supply before the trip can
be set. The tempco bench at ff_hot keeps the step until then.

## Fix made

The sense now asks two questions in series, and the injector lets go only when both answers are yes. A copy of
M1's current (three 0.42/20 PMOS in series from VG, about 30 nA at tt) is mirrored four-fold into a sink below the
sense NMOS, whose gate is on VREF_core. The sense node falls only when that series path can take more than the weak
pull-up, so VREF_core must be above its trip and the core must carry its own current. In every low state seen M1
carries almost nothing, so the injector stays on there whatever VREF_core reads. That frees the trip on VREF_core
from the low states, and it now only has to sit below a running core. The pull-up is a chain of 24 PMOS of 0.42/20
with their gates at vss (12 to 39 nA).

A DC sweep of VREF_core into the block alone, with VG set by a diode-connected copy of M1 fed at its PTAT current
(8 uA at 27 C), gives these trips:

| Corner, supply | -40 C (V) | 27 C (V) | 85 C (V) |
|---|---|---|---|
| tt, 1.8 V | 0.586 | 0.525 | 0.475 |
| ss, 1.62 V | 0.584 | 0.522 | 0.470 |
| ss, 1.98 V | 0.622 | | 0.514 |
| ff, 1.98 V | 0.582 | 0.523 | 0.474 |
| ff, 1.62 V | 0.546 | | 0.432 |

The block draws 54 nA at tt once the core runs (45 nA at ss, 1.62 V, -40 C, and 76 nA at ff, 1.98 V, -40 C),
against 78 to 220 nA before.

Two failures were met on the way. A 24-device chain that starts empty needs about 20 us at ss_cold before any
current reaches its end, because every inner node has to be charged through the devices above it (experiment deck
of the startup bench, ss_cold, 10 us ramp: the sense node sat at -0.08 V from 11.5 to 31 us). The chain is
therefore never switched off, and in reset a PMOS on pd_b holds the sense node at vdd, so the chain carries no
current in reset and its nodes are charged before the logic lets go. The injector's gate is then a NOR of the
inverted sense node and pd. Second, nfet_01v8 of W/L 0.42/20 gives no operating point at ss_cold with its gate
high and its drain near ground (see the note on that device), so the mirror uses L = 8.

## Result

| Run (schematic) | Before | After |
|---|---|---|
| tempco, ff_hot: VREF at -40 C and -35 C with code 16 held | 1154.86 and 1148.31 mV | 1148.00 and 1148.31 mV |
| tempco, ff_hot: box coefficient | 45.5 ppm/C | 28.6 ppm/C |
| held operating point, ff, 1.98 V, -40 C: sense node and injector gate | 0.722 V and 0.998 V | 0.013 V and 0 V |
| powerdown, ff_hot: supply current with en low | 0.091 uA | 0.095 uA |

Operating points with code 16 held at tt and ss_cold, at -40, -20, 0, 27 and 85 C, each started from a node set
of a low state (VG 0.3 V below vdd, VREF_core 0.6 V, A and B 0.75 V), all landed on the running core with the
injector off.

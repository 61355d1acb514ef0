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

# VREF_core railed while the OTA's bias woke up

## What failed

With the 10 us ramp, VREF_core ran to the supply after the injector fired and stayed there until the OTA woke up.
The runs are the startup bench on the schematic with VG, the injector gate, the sense node, A, B, VGF and the OTA's
bias nodes saved (pd falls at 11.24 us).

| Corner | VG after the injector | VREF_core on the rail | pbias falls | OTA lifts VG |
|---|---|---|---|---|
| ss_cold | 0.005 V at 12.5 us | 1.55 V from 13.0 us | 16.5 to 19.0 us | 18.8 us |
| tt | 0.006 V at 12.0 us | 1.70 to 1.72 V from 12.2 us | 14.0 to 15.5 us | 15.8 us |
| ff_hot | 0.05 V at 11.8 us | 1.85 to 1.87 V from 12.0 us | 13.2 to 14.3 us | 14.5 us |

At ss_cold the hold started at 17.84 us, a microsecond before the OTA could drive VG, so VG was held at 0.003 V through
the whole search. The search saw a railed loop and chose code 0.

## Cause

The injector (W/L 1/1, its gate at vdd) pulls VG to ground in about 0.3 us, and the sense lets go once VREF_core
crosses 0.9 V. From then on VG is driven only by the OTA, which is not yet biased.

The OTA takes its bias from VG through xmbias (1.6/8). With VG at ground it passes a few microamperes into nbias,
which carries the gates of 49 NMOS of 4/20, about 3900 um^2 or near 30 pF. nbias reached 0.84 V only at 19 us at
ss_cold. The tail and the second stage's source limit sit on pbias, which follows nbias through xmnp at the nominal
0.5 uA and so falls last. Until pbias falls the second stage can only sink, so while nbias rises it pulls VG down
further (0.095 V to 0.003 V between 15.5 and 18 us at ss_cold).

## What was tried

Each try below is an experiment deck of the startup bench at ss_cold with a 10 us ramp, on the schematic.

| Change | Result |
|---|---|
| NMOS follower into nbias fed by a PMOS on VG and gated by pbias (2/1 and 1/2) | nbias at 0.44 V within 0.2 us, but pbias still took 2 us on its 3 pF, and VREF_core sat at 1.55 V from 12.8 to 14.6 us; the OTA took VG at 14.8 us instead of 18.8 |
| The same kick drawn from pbias | too weak at 1.62 V: VG fell to 0.04 V and the core railed until 19 us |
| Injector of W/L 1/12 (about 10 uA) | VG still reached 0.04 V, because nothing opposed the injector while the OTA slept |
| A bias-start detector (0.42/8 PMOS on VG against a 4/20 NMOS on nbias) driving a follower into nbias and a pull-down on pbias | the OTA woke within 0.2 us but wound up against the injector. When the injector let go at 13.5 us the OTA drove VG to 1.57 V, the core fell into its low state (A = B = 0.59 V, M1 to M3 off), and the injector and the OTA alternated with a period near 0.9 us until the core railed again at 18.6 us |
| The detector with the 1/12 injector | the awake OTA held VG at 0.63 V in a low state (A = B = 0.64 V, VREF_core 0.25 V) and the weak injector could not move it |

So a faster OTA bias alone does not help. The hand-over from the injector to the OTA needs the OTA biased before VG
reaches its working level and no windup while the injector is on. One way is to let the injector stop VG at a
replica of M1's gate voltage instead of ground, with the OTA's bias started at the same time. None of these changes
is in the circuit yet.

## What stands

The settle state now lasts 64 cycles (12.8 us), so the search at ss_cold starts after the OTA has taken VG. The
startup bench prints the peak of VREF_core before the search and its distance from its settled value at code 16
where the search begins, and both rows stay open until the hand-over is mended.

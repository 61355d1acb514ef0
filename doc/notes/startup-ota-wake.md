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

## Second round: a replica injector and a bias start

These tries replace the injector with a sink that stops VG at a replica of M1's gate voltage. A PMOS on VG
(17/8, half of M1) feeds a node that an NMOS of 0.42/16 pulls down while the injector is on, and an NMOS switch
joins that node to VG, so the replica is diode-connected on VG only while injecting. A DC run of the block alone
puts VG 25 mV below to 94 mV above its working level over tt, ss and ff at 1.62 to 1.98 V and -40 to 85 C. The
OTA's bias start, in the bias section, is a copy of M1's current from VG (two PMOS of 0.42/20 in series) against
an NMOS of 0.84/16 on nbias. While nbias is low that node rises and drives an NMOS follower from vdd into nbias,
and it falls again once nbias nears its working level. Each run is an experiment deck of the startup bench with
the new sense, on the schematic.

| Try | Run | Result |
|---|---|---|
| Replica injector, OTA unchanged | ss_cold, 10 us ramp | VREF_core never railed (at most 1.007 V), but the OTA was still waking at 30 us (nbias 0.43 V against 0.70 V), and VREF_core drifted down to 0.76 V by 40 us as VG floated up |
| Replica injector and the nbias start | ss_cold, 10 us ramp | nbias reached 0.66 V 1 us after VG reached the replica, but pbias was still at 1.51 V at 15.0 us. The second stage could only sink, pulled VG from 0.35 V to 0.005 V and VREF_core rose to 1.55 V from 15.5 to 17.0 us. The OTA took VG back at 17.5 us and VREF_core sat at 1.139 to 1.148 V from 19 us |
| As above, with pbias pulled down by an NMOS of 4/2 on nbias while the start is on | ss_cold and tt, 10 us ramp | Both biases were up within 1 us, but the OTA first pulled VG to 0.18 V (ss_cold) and 0.37 V (tt), then drove it to 0.73 V and 1.04 V and held it there with M1 off. A and B stood equal (at tt they fell from 0.57 to 0.27 V over 10 us; at ss_cold the tail's turn-on pulled them to -0.59 V through the input pair's gates). The replica's 2 to 4 uA could not move VG against the OTA. At tt the core stayed in that state to the end of the run at 40 us, and at ss_cold the search's open phases only disturbed it for a moment |
| Replica four times larger (two 34/8 and four sinks) with the nbias start | tt, 10 us ramp | VREF_core peaked at 1.36 V, the injector let go at 14 us, and the OTA then drove VG to 0.91 to 1.07 V with A = B = 0.49 V. The sense re-armed the injector at 20 us, which held VG only at 0.67 to 0.90 V against the OTA. The core started only at 33 us, after the search's first open phase had disturbed that state, which is far too late |

The runs show two ways to lose. An OTA that is still asleep lets the core run away, as in the first round. An OTA
that is awake can hold the core in a low state with M1 off, because with no current in M1 and M2 the inputs A and
B sit together and the OTA has nothing to correct. Its second stage can then source up to its limit (about 48 uA
at the nominal pbias), far above what a replica of a few microamperes can sink. So the injector must stay strong,
as the first injector was, and must only stop VG from rising above a replica level set slightly above the working
level (less current than nominal). In the right basin the OTA then always wants VG lower than that level, so it never
works against the injector, and in a low state the injector wins. That needs a clamp with gain (a small
differential pair comparing VG with the replica node and driving an NMOS of tens of microamperes), whose loop
around VG has not been designed or run. The sink-only phase of the second stage must also be shortened, by
starting pbias together with nbias.

None of these injector changes is in the circuit. The injector is still the NMOS of 1/1 that pulls VG to ground,
with the new sense. Its figures from the startup bench on the schematic, 10 us ramp:

| Corner | Peak of VREF_core above its settled value | VREF_core at the start of the search | Settling |
|---|---|---|---|
| tt | 565.9 mV | -1.24 mV | 32.84 us |
| ss_cold | 404.0 mV | -2.67 mV | 32.84 us |
| ff_hot | 717.7 mV | -0.97 mV | 32.84 us |

## Third round: a clamp with gain and a bias start

The injector is now a clamp that only stops VG from rising above a replica level VR. A quarter-size copy of M1
(8.5/8) is fed from 0.37 MOhm of res_xhigh_po while the sense arms the block, which puts VR 37 to 88 mV above the
working VG at tt, ss_cold, ff_hot, tt 85 C and ss 1.62 V 85 C, and 9 mV below it at ff 1.98 V -40 C (DC sweep of the
block alone against the working VG of each corner). A PMOS pair compares VG with VR, and its excess current is
mirrored about 76-fold into an NMOS of 4/0.5 on VG, which sinks 45 to 150 uA at most. In the OTA's bias section a
copy of xmbias (1.6/8) against two nbias sinks drives a follower fed from VG (40/2) into nbias, and pulls pbias down
through a 4/2 NMOS on nbias, until nbias reaches its level.

Each run below is an experiment deck of the analog part alone (pd released 0.24 us after a 10 us ramp, code 16,
settle state), unless it names the startup bench. Times are from the ramp's start, and the search begins at 24.24 us.

| Try | Run | Result |
|---|---|---|
| Clamp and bias start | tt and ss_cold | No railing (VREF_core never above its settled value). The OTA's Miller node had been dragged down with VG before the bias came up, so the OTA woke sourcing and held VG against the clamp for 2.5 us at tt and 4.6 us at ss_cold, while B stood only 10 to 15 mV below A. VREF_core at the search's start was 7 mV low at tt and 85 mV low at ss_cold |
| As above, with the clamp's output also sinking from B (0.42/1 and 0.84/1) and VREF_core precharged by a PMOS until an NMOS on it conducts | tt, ss_cold, ff_hot | Peak +2 mV at tt, none at ss_cold and ff_hot. The fight at ss_cold shrank from 3.2 to about 1.5 us with the wider nudge. A 2/1 nudge pulled B to 0.05 V and left the core in a low state |
| The same, with pd low through a 10 us ramp (en high and reset released early) | ss_cold | Stalled: VG 0.80 V, A = B = 0.47 V, VREF_core 0.585 V, vi off, injector disarmed. The precharge had lifted VREF_core to the sense's own trip, so the sense released on the core's current alone. Without the precharge the same run starts (VREF_core 1.148 V at 30 us) |
| Clamp, bias start and 0.84/1 nudge, no precharge | tt, ss_cold (deck) | No peak. VREF_core at the search's start 3 mV low at tt and 29 mV low at ss_cold, because M3 alone charges C_filt (30 pF) and the V-I loop wakes only once VREF_core is near 0.9 V |

With the precharge (second try) the startup bench gave a peak of 1.55 mV and an error of -1.11 mV at tt, and
-0.33 and -0.33 mV at ff_hot, but the precharge was taken out for the stall above.

A fourth change followed from the benches. The replica's res_xhigh_po feed landed on a false operating point at
ss_cold (loop bench and the startup bench's held-code point, inner node near -1e9 V, VG at 1.50 V, core off), also
with the resistor below its switch, with w = 0.69 and with a .nodeset inside the block. The feed is now a string of
eight NMOS of 0.42/5 gated by the arm signal. VR then sits 18 to 148 mV above the working VG (52 mV at ss_cold, 72 at
tt, 105 at ff_hot), and 14 mV below it at ff 1.98 V -40 C, and the injector sinks 33 to 120 uA at most (DC sweep of
the block alone). The loop bench at ss_cold gives 60.1 deg with it.

Figures of the circuit as it stands, from the benches on the schematic:

| Run | Peak of VREF_core above its settled value | VREF_core at the start of the search | Settling |
|---|---|---|---|
| startup, tt, 10 us ramp | -5.65 mV | -5.65 mV | 32.84 us |
| startup, ss_cold, 10 us ramp | -39.3 mV | -39.3 mV | 32.84 us |
| startup, ff_hot, 10 us ramp | -0.85 mV | -1.57 mV | 32.84 us |
| startup, ff_hot, 100 us ramp | -0.99 mV | -1.56 mV | 32.84 us |
| startup_offset_p8, ff_hot, 10 us ramp | 37.4 mV | -4.12 mV | 32.84 us, code 4 |
| startup_offset_n8, ss_cold, 10 us ramp | -17.9 mV | -17.9 mV | 59.64 us, code 28 (VREF within 0.5% only at 59.6 us) |

A negative peak means that VREF_core never rose above its settled value before the search. The supply current at
tt is 67.16 uA (66.59 before, the bias start's copy of xmbias draws the rest), and 0.113 uA with en low (powerdown
bench, ff_hot). The injector leaks 16 pA into VG at ff_hot once the core runs (DC run of the block alone with the
resistor feed, against 2.9 pA before). The loop bench gives 56.6 deg at tt and 59.9 deg at ff_hot with the resistor
feed (the bias start's gates add about 0.7 pF to VG), and 60.1 deg at ss_cold with the NMOS string. Decks with the
code held at 16 started at -40 and 85 C at tt, at ss 1.62 V 85 C and at ff 1.98 V -40 C (second try), with peaks of
+15 mV (tt, -40 C) and +12 mV (ff, 1.98 V, -40 C).

So the hand-over no longer rails at any corner or ramp run, but VREF_core now approaches its value from below and is
still 2 to 39 mV low where the search begins, so the startup_settled row is missed at every corner. Once the clamp
lets go, M3 alone charges C_filt (30 pF) through the rest of the settle state, and the V-I loop wakes only once
VREF_core nears 0.9 V. A precharge of VREF_core is not safe against the sense as it is, because the sense's trip on
VREF_core is itself an NMOS threshold.

## Where the time goes at ss_cold

A copy of the startup bench's own deck at ss_cold (10 us ramp, R_filt of 28 units) was run to 26 us with the inner
nodes saved. Times are from the ramp's start, pd falls at 11.2 us, and the search begins at 23.24 us.

| Time | VREF_core | VG | vgf | f | What happens |
|---|---|---|---|---|---|
| 12.5 us | 0.05 V | 0.32 V | 1.62 V | 0 | the core runs (A and B near 0.82 V), nbias is up and pbias follows by 13 us |
| 12.5 to 17.5 us | 0.05 to 0.74 V | 0.27 to 0.39 V | 1.62 V | 0 | M3 alone charges C_filt through the closed bypass, about 0.15 V/us |
| 18.0 us | 0.97 V | 0.28 V | 1.54 V | 0 | the V-I loop's NMOS pair starts to conduct |
| 18 to 22.5 us | 0.97 to 1.11 V | 0.28 V | 1.54 to 0.42 V | 0 | the V-I loop slews vgf down at about 0.27 V/us; MF is still off, so Q3 has no current |
| 23.24 us | 1.133 V | 0.31 V | 0.28 V | 0.68 V | the search begins while f is still rising |
| 24 to 26 us | 1.128 to 1.139 V | 0.30 V | 0.24 V | 1.12 to 1.13 V | the V-I loop has settled and VREF_core creeps up toward 1.153 V |

So two slow steps follow each other: M3 charging C_filt, then the V-I loop slewing vgf from the supply down to MF's
gate level. At 0.27 V/us into xcc and the gates of MF, M4 and the DAC (about 4.7 pF by a count of gate areas), the
V-I loop's output sinks only about 1.3 uA. A faster wake of the V-I
loop (a start-up pull-down on vgf, or a larger output mirror while ready is low) is the next thing to try. A longer
settle state cannot be had, because ready already rises at 36.04 us against 40.

## Fourth round: a slew boost in the V-I loop

We tried the V-I loop's wake first. Copies of the pair's two loads (lvt 2/2 on d1 and d2) compare its currents, the
d2 side through an NMOS mirror at twice the ratio, and while d1 carries more than twice d2 their node drives an NMOS
of 0.5/1 on vgf, in series with an NMOS on pd_b so that it is off in reset. The same deck as above (ss_cold, 10 us
ramp, to 26 us) with this boost added to the V-I block gave:

| Time | VREF_core | vgf | f | What happens |
|---|---|---|---|---|
| 17.5 us | 0.74 V | 1.62 V | 0 | the boost turns on as the pair starts to conduct |
| 18.0 us | 0.88 V | 0.11 V | 1.49 V | vgf has fallen in 0.5 us and overshot, so f stands 0.6 V above VREF_core |
| 19.5 us | 1.00 V | 0.25 V | 0.97 V | the V-I loop has settled |
| 23.24 us | 1.054 V | 0.25 V | 1.04 V | the search begins 99 mV low, against 20 mV without the boost |
| 26 us | 1.124 V | 0.24 V | 1.11 V | still 29 mV low |

The boost was taken out. The overshoot put too much current into Q3 for a moment, and what followed shows the real
limit. With the V-I loop settled from 19.5 us, VREF_core closed its gap with a time constant of about 3 us (150 mV
at 21 us, 29 mV at 26 us), which is R2 and Q_out working into C_filt through the closed bypass, with VG moving a
little as the core loop follows. VREF_core only reaches about 0.9 V near 18 us, when M3 has charged C_filt, so
about 1.7 time constants are left before the search at 23.24 us. A faster V-I loop alone cannot bring the error
under 1 mV at ss_cold. C_filt must stay off VREF_core until it is near its value, or be charged by a source of its
own, and the bypass must not then dump charge into VREF_core when it closes.

## With the DAC on its own mirror

The DAC's units now hang on a mirror of one MF copy (doc/notes/dac-unit-copy.md), and that mirror wakes after MF.
A copy of the startup bench's deck at tt (10 us ramp, to 30 us) shows vgu at 1.795 V until 18.5 us, 0.896 V at
20 us and 0.873 V, its settled value, from about 23 us. As the DAC's current arrives, VREF_core falls from 1.171 V
at 19 us to 1.142 V at 21 us and then climbs with the same 3 us time constant, to 1.1477 V at 23.24 us against
1.1503 V at code 16 held. So startup_settled at tt went from -0.36 to -1.46 mV (startup bench, tt, 10 us ramp),
and at ss_cold from -19.6 to -35.3 mV.

# Trim step that tracks the input pair's gm

None of the designs below is in the circuit yet: circuits/dac.sp still takes a flat unit from vgf, and its step
drifts about 6.7% over temperature (finding L3). They were built and run in a working copy of the project, and the
runs named are of that copy. With two passes of three attempts each, the best drift was 2.6% at tt against the 2%
row, and no version held code 31 at ss_cold.

With the flat DAC on main, the trim bench on the whole analog part (codes held with the cancelling offset forced)
gives a reach of 9.68 and 9.95 mV at tt and ff_hot. At ss_cold, code 31 with -9 mV forced lands in a second state
of the loop: VREF_core 0.807 V, V(B) - V(A) -13.5 mV, VG 0.46 V and vgf 0.18 V, so the V-I loop has railed and
every DAC unit, a copy of MF on vgf, carries far more than its share (operating point from the bench's full node
set, retried 0.01 K either side). The same kind of point stops the step over temperature at code 31 and -40 C at
every corner. Whether the search can reach this state from power-up has not been run.

## Design

The step referred to the OTA input is the unit current over the pair's gm. A flat unit drifted 6.7% at tt because the
pair's gm follows its PTAT tail and its own slope factor. The DAC now takes its unit from an auxiliary pair of one
finger of the input pair (lvt 100/0.35) on 1/16 of the OTA tail, so at the same current density. A copy of IF through
RX puts VD (about 11 mV, a fixed fraction of VREF_core) across its gates, and half its difference current is one unit.
Thirty-two units then unbalance the input pair by the same fraction as VD unbalances the auxiliary pair, so the reach
at code 0 is close to VD whatever the slope factor, the temperature or the corner. The DAC draws about 1.14 uA at tt
(32 units of 20 nA, 0.34 uA of auxiliary tail, 0.11 uA through RX, 40 nA of reference).

## Failures met on the way

| Run (hand operating points, tt, code 16) | What was seen | Cause | Fix |
|---|---|---|---|
| RX fed by a string of 0.42/8 devices on vgf | VD of 10.2, 9.5 and 9.0 mV at -40, 27 and 85 C with IF flat within 0.3% | the narrow copy's ratio to MF (2/8) moves with temperature | the string is made of MF's own 2/8 device |
| pair drains on plain diode loads | the pair's difference current over its gm read 0.93, 0.98 and 1.08 at -40, 27 and 85 C | the two drains differed by +11 to -4 mV over temperature, and at L = 0.35 the pair's DIBL turns that into an input offset | lvt cascodes on both drains |
| the trim bench at code 31, 85 C (tt) | V(B) - V(A) 3 mV off, and 0.9 nA lost along the reference string | a false operating point of the long unit strings, with vgu at 0.465 V instead of 0.389 V | .nodeset on vgu, and the bench now refuses a residual above 2 mV |

## Results

The trim bench (command, whole analog part, schematic) gives at tt a reach of 9.86 mV at code 0 and 9.16 mV at code 31,
and a mean step of 612.9, 613.5 and 597.6 uV at -40, 27 and 85 C, a departure of 2.6% against the 2% row. The same
netlist gives a phase margin of 67.8, 68.8 and 70.3 deg and a rejection at 1 kHz of 75.3, 48.8 and 95.4 dB at tt,
ss_cold and ff_hot (loop and psrr benches).

## Open

At ss_cold the bench fails at code 31. The two stacked lvt diodes put the auxiliary pair's gates at 1.01 V at
-40 C and 1.62 V, which leaves its tail (0.8/8 on VG, VSG 1.35 V) 0.27 V of VSD, so it leaves saturation, and the
operating point found at code 31 has a difference current of 3 nA (hand operating point, ss_cold). Moving the cascode
bias onto a diode of its own lowered the gates to 0.65 V but left the pair 0.03 V of VSD, because the lvt cascode
needs 0.55 V of VSG there, and the reach fell to 4.9 mV at code 0 (trim bench, ss_cold), so that change was not kept.
What should work is the tail taken from the OTA's pbias (a weak-inversion copy of its own tail, which needs about
0.1 V) through a new OTA port, the cascode at the pair's own density so that its VSG follows the pair's, and a fixed
drop of about 0.25 V between the gates and the cascode bias from IF through res_xhigh_po.

At ff_hot the bench fails at code 31, -40 C, with oout 7.9 mV above VG, which looks like the cold step of the ff_hot
sweep seen before (VG loaded through the hold switch). It has not been looked into.

The V-I loop leaves f 14.6 mV under VREF_core at ss_cold (code 16), so the bench takes a V-I error up to 50 mV as
settled and only a larger one as a false operating point.

## Second pass: tail from pbias, ladder bias, cascoded mirror

The ss_cold failure above led to a second pass. The auxiliary tail is now a copy of one OTA tail finger (5/2 on the
OTA's pbias, which needs no more than the OTA's own tail), the auxiliary pair is 160/0.35 a side so that it sits at the
input pair's density, and its bias comes from a resistor ladder on IF/15: RX between the gates, a drop of about 0.34 V
from each gate to its own cascode gate (so both drains sit at the same voltage), and RB to ground. The difference
mirror sits under cascodes gated at vcp1, and the unit strings are lvt. The DAC draws about 1.3 uA at tt (0.55 uA
of auxiliary tail, 0.11 uA down the ladder, 32 units of 19 nA).

Three attempts were recorded, each with the trim bench on the schematic:

| Attempt | Run | Result | Cause found |
|---|---|---|---|
| 1. tail 3.125/2 on pbias, RD of 0.25 V, one lvt diode under the cascodes | trim, tt | reach 9.58 mV, step 607, 644 and 693 uV at -40, 27 and 85 C, drift 7.5% | the 3.125 um tail fell in another model bin and ran at 1.25 times its width ratio; the cascodes had 13 mV of VSD at 85 C; xmnd at ss_cold had 0.16 V of drain (vgu) and copied 0.92 of the difference |
| 2. exact tail copy, 160/0.35 a side, a drop to each cascode gate, lvt unit strings | trim, tt | reach 9.35 mV, step 600, 631 and 670 uV, drift 6.2% | the 0.35 um cascodes passed the 29 mV difference of the mirror nodes at 85 C to the pair's drains as 4 mV, which the pair's DIBL turns into about 5% of VD; xmnd copied 1.057 to 1.074 of the difference from -40 to 85 C |
| 3. cascoded difference mirror, L = 1 cascodes on the pair | trim, tt | reach 9.73 and 8.97 mV at codes 0 and 31, step 574, 603 and 622 uV, drift 4.8% | the mirror copies 1.001 at every temperature and the drains agree within 0.5 mV; what is left is the pair's gm/I |

What is left is that the lvt pair's gm/I rises with its VSD. One 100/0.35 finger at 0.17 uA (tt, hand DC sweep) gives
29.7 and 30.7 per volt at -40 C with 0.25 and 0.5 V of VSD, and 25.0 and 25.4 at 27 C. The input pair's VSD is its
common source less the folding node, 0.52, 0.32 and 0.16 V at -40, 27 and 85 C (trim bench, tt, code 16), because the
pair's VSG and V(A) both fall with temperature. The auxiliary pair holds a fixed VSD (0.16 V in attempt 3), so its
gm/I runs 3% low at -40 C and 1.8% high at 85 C against the input pair's (hand operating points, tt, code 31). A fixed
VSD of 0.5 V would bring this to about -1.3% and +1% (from the same sweep), but at ss_cold the ladder has no room for
it: the tail needs about 0.3 V at 1.62 V, the pair's VSG is 0.34 V at -40 C, and the cascodes and the cascoded mirror
need vcp1 near 0.57 V. Tracking the input pair's VSD needs the auxiliary drains folded onto nodes like the OTA's own
folding nodes, or an OTA whose pair keeps its VSD over temperature.

At ss_cold, code 31 finds a state with the DAC off in every temperature of the trim bench: the auxiliary tail is
starved (its source at 1.615 V), the gates sit at 1.335 V instead of 0.89 V, and VREF_core is at 1.269 V (trim bench,
ss_cold, attempt 3, started from the full node set of the balanced loop at code 16). Codes 16, 24 and 28 hold with
VREF_core at 1.148 to 1.153 V (hand operating points, same netlist). MF has 0.49 V of VSD at code 16 and 0.37 V in the
failing state, and the IF/15 string carries 93 nA against MF's 1.494 uA at code 16 and 112 nA against 1.646 uA in the
failing state, yet the gates rise by half. Whether the good state at code 31 exists, and the cause, were not settled.

The fast crossing at 85 C and 1.62 V fails the same way at code 31: VREF_core 1.212 V, V(B) - V(A) 4.7 mV, the gates at
1.18 V instead of 0.90 V and the difference mirror copying 1.9 times the pair's difference (trim bench, ff_hot with vdd
at 1.62 V, attempt 3, and hand operating points from its node set). Both failures come at code 31 on a 1.62 V supply,
where almost no current reaches dacn, and both move the ladder well away from its design point, so the two are likely
one cause. It was not found.

At ff_hot the bench stops at -40 C (code 0) with oout 7.0 mV above VG. The start-up injector's gate sits at 1.09 V and
the injector sinks 34 uA from VG there, with the sense node at 0.722 V (hand operating points from the same deck, codes
0, 16 and 31 at -40 C all show it). This is the start-up sense, not the DAC, and it was left to the start-up work.

The same netlist (attempt 3) keeps the loop's phase margin at 67.9, 70.3 and 70.5 deg and the rejection at 1 kHz at
71.1, 49.2 and 79.6 dB at tt, ss_cold and ff_hot (loop and psrr benches, schematic). With +8 and -8 mV forced at tt the
search chose codes 0 and 28 and the box coefficient is 93.2 and 44.2 ppm/C (tempco_offset_p8 and tempco_offset_n8,
schematic), so these rows are still missed. At +8 mV the ideal code is 3, and a step drift of 4.8% on a trimmed 8 mV is
already about 40 ppm/C at VREF.

The resistor crossings were run once on attempt 3 (trim bench, schematic, from a scratch configuration). With ss
devices, 1.62 V, -40 C and low resistors the V-I loop is 52 mV off at code 16, which the bench refuses (MF has even
less VSD than at ss_cold), and code 31 again finds the state with the DAC off (VREF_core 1.276 V). With ff devices,
1.98 V, 85 C and high resistors the loop does not settle at code 16 (oout 1.5 mV above VG) because the start-up
injector is half on at 85 C: its gate at 0.72 V, 4 uA into it, the sense node at 0.737 V (hand operating point).

## Third pass: the input pair's VSD, and what the flat unit does

The second pass ended on the input pair's VSD, so the third began by taking the flat DAC of the circuit apart with
hand operating points of the trim deck at code 16 (all three corners, schematic). The pair's gm hardly moves with
temperature: one finger gives 4.25, 4.33 and 4.30 uS at -40, 27 and 85 C at tt, and stays within -2.3 and +1.1% of its
27 C value at ss_cold and ff_hot. The flat unit is what moves. Its copy ratio to MF falls 17% from -40 to 85 C at tt,
24% at ss_cold and 12% at ff_hot (see DAC unit copied from MF), and twice the unit over the side's gm gives 812, 716 and
667 uV at tt against the bench's 822, 736 and 677 uV. So the falling VSD was not what drove the drift of the flat DAC.

| Attempt | Run | Step at -40, 27 and 85 C | Drift |
|---|---|---|---|
| 1. Folding nodes follow the common source: an lvt NMOS follower (20/1) from cs onto nw, over two nbias units, in place of the diode xmnw | trim_step, tt | 822.0, 728.0, 660.0 uV | 12.9% |
| 2. Flat DAC with every unit a string of MF's own 2/8 device (36 in series a unit), OTA as before | trim_step, tt, ss_cold, ff_hot | 658.1, 648.0, 653.1; 650.9, 642.0, 647.7; 677.4, 660.9, 666.4 uV | 1.55, 1.40, 2.49% |
| 3. Flat DAC from one 2/8 copy of MF through an NMOS mirror into lvt 0.42/8 strings, with a diode of 40 units, OTA as before | trim_step, ss_cold, ff_hot | 626.1, 625.5, 618.5; 663.0, 645.2, 649.8 uV | 1.12, 2.75% |
| 4. Attempt 3 with the cascode bias on 15 res_xhigh_po units in place of xmnw, and 1.8 pF on nbc (added after the trim_step runs, which are DC) | trim_step, tt, ss_cold, ff_hot | 612.1, 608.3, 614.9; 600.7, 605.7, 608.4; 627.2, 618.3, 623.3 uV | 1.07, 0.83, 1.44% |

Attempt 1 held the VSD at 0.51, 0.42 and 0.35 V at tt (0.54 to 0.38 V at ss_cold, 0.48 to 0.33 V at ff_hot), and the
step got worse, because gm/I rises with VSD and the old bias had given the cold end the most. The finger's gm at
-40 C went from 1.7% to 2.5% below its 27 C value (hand operating points, tt). The tt figure of attempt 4 comes from the
points in its log, since the bench refused the run on the Error line of a failed source-stepping try.

Attempt 2 met the row at tt and ss_cold, but its strings load vgf heavily and the start-up at ss_cold failed
(DAC unit copied from MF, Failures met on the way). In attempt 3 the unit follows MF within 0.4% at every corner (hand operating points),
and what is left at ff_hot is the pair's gm, 2.3% under its 27 C value at -40 C with 0.42 V of VSD, while the VSD at
85 C is only 0.08 V. Attempt 4 therefore goes the other way from attempt 1. The folding nodes sit on xmpc's PTAT
current through the string, 0.14 to 0.21 V, so the VSD rises at the cold end: 0.90, 0.61 and 0.37 V at tt, 0.99, 0.70
and 0.46 V at ss_cold, and 0.80, 0.51 and 0.28 V at ff_hot. With 0.14 V on the folding sinks at -40 C they stay
saturated (about 7 UT). The drop is PTAT only because res_xhigh_po has no temperature coefficient in ngspice, and in
silicon the resistor's coefficient will change it.

Runs of attempt 4 (schematic, with the core extracted):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim_step, drift | 1.07% | 0.83% | 1.44% |
| trim, reach | 9.16 mV | 9.01 mV | 9.43 mV |
| loop, phase margin | 53.1 deg | 57.0 deg | 51.0 deg |
| psrr, rejection at 1 kHz | 74.8 dB | 64.7 dB | 78.3 dB |
| comparator, offset at the OTA input (no mismatch samples) | -36.4 uV | -30.5 uV | -43.3 uV |

Attempt 4 is not in the circuit, because its start-up fails at ss_cold (startup, ss_cold, 10 us ramp). VREF_core
hangs at 0.77 to 0.82 V from 20 to 35 us, the search ends at code 31, and the bench finds no sound operating point for
code 31 held. Code 16 held solves normally there (VREF 1.1456 V). The resistor bias is what holds the loop low,
since attempt 3's DAC with the diode bias starts (same bench: code 15, VREF 1.1587 V, ready at 36.04 us), though with
VREF_core 34.6 mV short where the search begins against 19.2 mV in the last CI run of the circuit as it is. Tempco, the offset rows,
vi_loop, noise and the crossings have not been run on either.

One more thing to watch: with the resistor bias (hand operating points, tt, code 16, attempt 2's DAC) V(B) - V(A)
moved from -0.6, 25.6 and 66 uV to -164, -79 and -9 uV at -40, 27 and 85 C. Gained 15 times at VREF, that change over
temperature is worth about 1 mV of VREF, and it would show in the box coefficient.


## What went into the circuit

Attempt 3's DAC is now in circuits/dac.sp, with the OTA as it was. Its units left vgf, which cost the V-I loop its
margin, and a zero at vgf mends that (doc/notes/vi-zero.md). Runs of the circuit as it now stands (`signoff sim`,
extracted core, other blocks schematic, one run each):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim_step, steps at -40, 27 and 85 C | 636, 628, 633 uV | 623, 616, 623 uV | 658, 640, 649 uV |
| trim_step, drift | 1.31% | 1.21% | 2.74% |
| trim, reach | 9.23 mV | 9.04 mV | 9.66 mV |
| tempco_offset_p8, box coefficient | 13.4 ppm/C | 5.0 ppm/C | 17.9 ppm/C |
| tempco_offset_n8, box coefficient | 31.4 ppm/C | 19.7 ppm/C | 39.0 ppm/C |
| tempco, box coefficient | 13.2 ppm/C | 9.0 ppm/C | 28.0 ppm/C |

The CI run of 2026-12-25 on 1f79410, after the shared node set took in R_filt's inner nodes, gave a drift of 1.31,
1.33 and 2.14% and a box coefficient of 13.24, 8.97 and 21.64 ppm/C at tt, ss_cold and ff_hot. What is left at ff_hot
is the pair's gm, 2.3% low at -40 C. The flat step also took away a slope that the old DAC
had lent the core at the typical code. By a hand estimate, with code 15 chosen at tt, one step of a unit that fell
17% from -40 to 85 C moved the trimmed offset by about 0.1 mV at the OTA input, which the core's gain of about 15
made into a falling slope of roughly 12 uV/K at VREF, and the first-cut counts had put the zero slope where that slope cancelled the
core's own. With the flat step the core's own slope shows, so tt went from 7.4 to 13.2 ppm/C, over the 12 ppm/C
stretch, while ss_cold improved from 18.9 to 9.0. Restoring the zero slope needs R2/R1 about 1% lower (same estimate),
which whole units of R2 cannot give.

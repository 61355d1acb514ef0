# asstrim datasheet

asstrim is a curvature-corrected bandgap reference for the receive side of a SKY130 transceiver, built at
transistor level on the sky130A PDK. It gives a buffered VREF of 1.148 V at typical to the receiver's ADC reference
input and the synthesizer bias. At power-up it trims its own amplifier offset with a 5-bit search, and then asserts
ready. Besides its supply, the IP needs a 5 MHz clock until ready, an enable and a reset.

## How it works

An op-amp-forced PTAT core on pnp_05v5 junctions (1:8 emitter ratio) sets a current through R1, and M3 copies it
into R2 and Q_out to form VREF_core. A small V-I loop forces VREF_core across a res_xhigh_po resistor (RF), and M4
feeds a copy of that current to a third junction, Q3, so its current is nearly flat with temperature in simulation
(see Simulation caveats). Its drop is differenced against Q1 through the two R3 resistors, which removes part of the
bow that a plain bandgap leaves. R_filt (20.6 MOhm) and C_filt (30 pF) filter VREF_core, and a unity-gain buffer with
C_out (19.7 pF) on its output drives vref from the filtered node.

The core's OTA carries its own offset to VREF with a gain of about 15, so we trim it. A 5-bit current DAC in the OTA's
first stage is set by a successive approximation in the calibration logic, which is decided by a StrongARM latch
on the OTA output with the OTA inputs shorted. The step is about 0.6 mV at the OTA input, and the trim reaches at
least 9.03 mV on each side at every corner. The core is the only block drawn so far (a 5 by 7 common-centroid PNP
array above one row of 86 resistor units, 218.0 by 74.1 um).

![Core layout](core-layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 5 MHz calibration clock; it must run from the release of reset until ready is asserted |
| en | in | high to run; low powers the IP down at once, and the next rise repeats start-up and calibration |
| rst_n | in | active-low reset, released at the end of the supply ramp |
| vref | out | buffered reference for a switched-capacitor ADC reference input |
| ready | out | asserted once calibration is done and VREF has settled |
| trim[4:0] | out | code chosen by the search, offset binary (16 is zero trim) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 5 MHz (200 ns), from reset release until ready |
| Load on vref | C_out of 19.7 pF is inside the IP. The benches load vref with 50 fF switched every 1 us, and the buffer's phase margin is also checked with 50 pF more outside the IP. |
| Supply current once ready | 67.5 uA at tt, 47.9 uA at ss_cold, 92.3 uA at ff_hot (mean of the last 10 us of the 10 us ramp start-up run, with the switched-capacitor load) |
| Supply current with en low | 0.113 uA at ff_hot |

The sign-off corners are these three. Every figure in this datasheet is given at them.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

## Start-up and trim sequence

When rst_n and en are both high, reset is released through a two-flop synchroniser, and the logic then steps
through the states below on the rising edges of clk. Reset is asserted at once, without the clock, whenever rst_n
or en is low. In reset VG is pulled to vdd, the start-up injector is disarmed, R_filt is bypassed, ready is low
and trim reads 16.

| State | Cycles | Time | What happens |
|---|---|---|---|
| release | 2 | 0.4 us | reset synchroniser; the analog part is powered up when it ends |
| settle | 1 + 64 | 13.0 us | injector armed, the core starts and settles at code 16 |
| search | 5 x 16 | 16.0 us | one trial a bit, from trim[4] down to trim[0] |
| release of the loop | 2 | 0.4 us | the last decision is applied in closed loop |
| resettle | 32 | 6.4 us | the loop settles at the final code with R_filt still bypassed |
| ready | held | | ready is asserted, the bypass opens, trim is held and the latch clock stops |

Each trial lasts 16 cycles. In the first two, the previous trial's decision comes through a two-flop synchroniser
while the loop still runs at the previous code. At the second edge that decision and the new trial bit are applied
together, and the loop runs closed at the trial code for ten cycles, so the first stage starts from that code's own
balance. For the last four cycles the loop is opened (the OTA output is held off VG, its inputs are shorted and half
a code is taken off the trial code), and the latch is strobed in the last cycle, 600 ns after the loop opened.
Taking off half a code makes the search end on the code nearest the balance rather than the one below it.

In the start-up runs ready is asserted 36.04 us after the end of the supply ramp, at every corner and for both the
10 us and the 100 us ramp, and the search begins 13.24 us after the end of the ramp. VREF enters its 0.5% band
before ready, at 32.18 us at tt, 33.26 us at ss_cold and 31.21 us at ff_hot (10 us ramp). The settle state does not
yet bring VREF_core within 1 mV of its final value before the search at tt and ss_cold (see the results), but every
search run still chose its ideal code or a neighbour of it (one above at +8 mV at tt and ss_cold, one below at
+3.6 mV at ff_hot).

Note that ready is not held low while the supply is below about 0.6 V. In the tt start-up run it rises to 0.32 V
at 4.1 us, with the supply at 0.56 V, and is back at 0 V by 4.4 us. The receiver should therefore qualify ready with
its own reset.

![Start-up at tt](startup.png)

The plot shows the tt start-up with the 10 us ramp (supply from 1 to 11 us). The trim code reads 0 until the
supply is high enough for the output inverters, then 16 in reset, then the trial codes, and ends on 16 here.

## Results

The tables below are generated by `make datasheet`, with the limits from signoff/asstrim.toml and its include and
the open reasons from signoff/pending, so they can be refreshed from any later sign-off run. Every transistor-level
figure was simulated with the extracted core (Magic, capacitance only) and the other blocks as schematics with
estimated wire loads, which the sign-off words as "on the schematic". The logic bench is an Icarus run of the RTL.
The model's row compares the Verilog-A model, fitted by its bench at each corner, with the extracted core's own
VREF over temperature at code 16. The flow's rows come from the stock OpenROAD flow of the logic on sky130hd.

<!-- generated by scripts/datasheet.py: begin -->

Every figure below comes from the CI run of 532bc1c (bash .ci/run on a clean clone, 2026-12-26, last line SIGNOFF OPEN, the same figures as the plots' run of abd7fca), read from its spec/values.csv and spec/table.md by scripts/datasheet.py. Figures are rounded to four significant digits, and VREF to five.

### Rows of the specification

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| VREF once ready is raised, typical | 1.1 to 1.3 V | 1.1477 |  |  | extracted core, other blocks schematic | met |
| VREF once ready is raised | 1.1 to 1.3 V | 1.1477 | 1.1457 | 1.1492 | extracted core, other blocks schematic | met |
| VREF within 0.5% and ready raised, from the end of the supply ramp | at most 40 us | 36.04 (10 us), 36.04 (100 us) | 36.04 (10 us), 36.04 (100 us) | 36.04 (10 us), 36.04 (100 us) | extracted core, other blocks schematic | met |
| Supply current once ready is raised | at most 70 uA | 67.5 |  |  | extracted core, other blocks schematic | met |
| Box coefficient of VREF after calibration, -40 to 85 C | at most 40 ppm/C | 10.39 | 12.07 | 19.93 | extracted core, other blocks schematic | met |
| Box coefficient, stretch goal | at most 12 ppm/C (stretch) | 10.39 |  |  | extracted core, other blocks schematic | met (stretch) |
| VREF at 27 C after calibration | printed | 1.1479 |  |  | extracted core, other blocks schematic | printed |
| Sigma of VREF after calibration | at most 5 mV | 2.824 |  |  | extracted core, other blocks schematic | met |
| Sigma of VREF before calibration | printed | 19.64 |  |  | extracted core, other blocks schematic | printed |
| Output noise at 10 kHz | at most 250 nV/rtHz | 45.72 | 39.14 | 57.55 | extracted core, other blocks schematic | met |
| Output noise at 10 kHz, stretch goal | at most 120 nV/rtHz (stretch) | 45.72 | 39.14 | 57.55 | extracted core, other blocks schematic | met (stretch) |
| Supply rejection at 1 kHz | at least 45 dB | 75.51 | 65.58 | 77.77 | extracted core, other blocks schematic | met |
| Core loop phase margin | at least 50 deg | 56.53 | 59.8 | 59.61 | extracted core, other blocks schematic | met |
| Offset trim reach on each side, at the OTA input | at least 8 mV | 9.207 | 9.03 | 9.624 | extracted core, other blocks schematic | met |
| Latch offset referred to the OTA input | -250 to 250 uV | -35.25 | -35.4 | -50.75 | extracted core, other blocks schematic | met |
| Latch offset referred to the OTA input, mean and 3 sigma | -250 to 250 uV | -47.82 to -26.19 |  |  | extracted core, other blocks schematic | met |
| Verilog-A model against the extracted core, worst over temperature | at most 1 mV | 0.3187 | 0.34 | 0.7208 | model | met |
| Self-checking logic bench and reset test, failures | at most 0 | 0 |  |  | Icarus bench | met |
| Worst setup slack, slow and fast corners | at least 0 ns | 116.7 |  |  | OpenROAD flow | met |
| Worst hold slack, slow and fast corners | at least 0 ns | 0.1471 |  |  | OpenROAD flow | met |
| Routing violations | at most 0 | 0 |  |  | OpenROAD flow | met |

### Rows of the project

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Box coefficient with R3 open, for comparison with box_tc | printed | 229.3 |  |  | extracted core, other blocks schematic | printed |
| Supply current with en low | at most 1 uA |  |  | 0.1134 | extracted core, other blocks schematic | met |
| Box coefficient after calibration with +8 mV forced at the OTA input | at most 40 ppm/C | 2.804 | 10.96 | 10.97 | extracted core, other blocks schematic | met |
| Box coefficient after calibration with -8 mV forced at the OTA input | at most 40 ppm/C | 29.57 | 22.12 | 34.1 | extracted core, other blocks schematic | met |
| Largest departure of the trim step from its 27 C value over -40 to 85 C | at most 2 % | 1.366 | 1.818 | 1.847 | extracted core, other blocks schematic | met |
| Code chosen by the search against the ideal code, with an offset forced at the OTA input pair | at most 1 codes | 0 (-4.2 mV), 0 (-0.6 mV), 0 (+3.6 mV) | 0 (-4.2 mV), 0 (-0.6 mV), 0 (+3.6 mV) | 0 (-4.2 mV), 0 (-0.6 mV), 1 (+3.6 mV) | extracted core, other blocks schematic | met |
| Code chosen by the search against the ideal code, with +8 mV forced at the OTA input pair | at most 1 codes | 1 | 1 | 0 | extracted core, other blocks schematic | met |
| Code chosen by the search against the ideal code, with -8 mV forced at the OTA input pair | at most 1 codes | 0 | 0 | 0 | extracted core, other blocks schematic | met |
| Change of VG over the worst open phase of the search | -2 to 2 mV | -0.876 | -0.8244 | -0.845 | extracted core, other blocks schematic | met |
| Peak-to-peak residue of VREF after its best straight line, -40 to 85 C | at most 0.4 mV (stretch) | 1.226 |  |  | extracted core, other blocks schematic | missed (stretch) |
| Bow with R3 open, for comparison with bow | printed | 2.069 |  |  | extracted core, other blocks schematic | printed |
| Phase margin of the V-I loop that forces VREF_core across RF | at least 50 deg | 73.06 | 69.81 | 75.51 | extracted core, other blocks schematic | met |
| Peak of VREF_core before the search, above its settled value at code 16 | at most 50 mV | 24.18 (10 us), 24.22 (100 us) | -18.53 (10 us), -18.56 (100 us) | 30.45 (10 us), 30.49 (100 us) | extracted core, other blocks schematic | met |
| VREF_core less its settled value at code 16, where the search begins | -1 to 1 mV | -1.892 (10 us), -1.896 (100 us) | -33.31 (10 us), -33.3 (100 us) | -0.2919 (10 us), -0.2914 (100 us) | extracted core, other blocks schematic | missed, pending |
| Start-up with +8 mV forced at the OTA input, VREF within 0.5% and ready raised from the end of the ramp | at most 40 us | 36.04 | 36.04 | 36.04 | extracted core, other blocks schematic | met |
| Start-up with -8 mV forced at the OTA input, VREF within 0.5% and ready raised from the end of the ramp | at most 40 us | 36.04 | 36.04 | 36.04 | extracted core, other blocks schematic | met |
| VREF within 0.5% and ready raised again after a 150 ns low pulse on en once ready is high, from en's rise | at most 40 us | 36.19 | 36.19 | 36.19 | extracted core, other blocks schematic | met |
| Mean shift of VREF under the switched-capacitor ADC load (50 fF each 1 us), against the unloaded value | at most 1.1 mV | 0.694 | 0.83 | 0.547 | extracted core, other blocks schematic | met |
| Worst deviation of VREF 700 ns after each charge edge of the switched-capacitor load | at most 0.56 mV | 0.144 | 0.174 | 0.056 | extracted core, other blocks schematic | met |
| Output buffer phase margin with C_out alone | at least 60 deg | 77.2 | 79.27 | 69.99 | extracted core, other blocks schematic | met |
| Output buffer phase margin with 50 pF more on vref | at least 60 deg | 86.28 | 86.83 | 83.29 | extracted core, other blocks schematic | met |

Rows on the pending list, with the reason it gives:

- VREF_core less its settled value at code 16, where the search begins (startup_settled): project row: where the search begins VREF_core is -1.89 and -1.90 mV from its settled value at tt (10 and 100 us ramps), -33.3 and -33.3 mV at ss_cold and -0.29 and -0.29 mV at ff_hot, against 1 mV; after four recorded rounds the limit is M3 charging C_filt and then R2 and Q_out settling into it with a time constant of about 3 us, and the DAC's mirror comes up about 1 us after MF at tt (doc/notes/startup-ota-wake.md)

Other items on the pending list:

- bow_correction: the bow at tt is 1.23 mV at code 16 against the 0.4 mV aim, because the two R3 carry up to 1.2 uA of Q3's 7 uA; of three recorded attempts, a follower on the R3 pair reached 0.08 mV on the schematic but failed the start-up rows, so it is not in (doc/notes/third-junction-current.md)

<!-- generated by scripts/datasheet.py: end -->

The 30 mismatch samples at tt chose codes 12 to 19, each its ideal code (the code whose held operating point leaves
the smallest V(B) - V(A)). VREF after calibration spans 1143.8 to 1154.4 mV with a mean of 1149.2 mV, against
1107.9 to 1177.7 mV at code 16.

## Plots

| Plot | Run that made it |
|---|---|
| VREF against temperature | tempco bench at tt, ss_cold and ff_hot, the CI run of abd7fca |
| Start-up | startup bench at tt, 10 us ramp, the CI run of abd7fca |
| Mismatch histogram | mismatch bench, 30 samples at tt, the CI run of abd7fca |
| Noise spectrum | noise bench at tt, ss_cold and ff_hot, the CI run of abd7fca |
| Supply rejection | psrr bench at tt, ss_cold and ff_hot, the CI run of abd7fca |

Every plot is transistor level, with the extracted core and the other blocks as schematics. scripts/plots.py
(`make plots`) draws them from the run's bench folders, and checks each curve against the figure that its bench
printed.

![VREF against temperature](vref-temperature.png)

VREF is swept from -40 to 85 C in 5 K steps with the searched code held (code 16 at all three corners). The box
coefficients are 10.39, 12.07 and 19.93 ppm/C, and the bow left after the best straight line at tt is 1.23 mV. These
figures are for ngspice's flat res_xhigh_po body, and they do not hold with the resistors' own temperature coefficient
(see Simulation caveats).

![VREF of 30 mismatch samples](mismatch.png)

![Output noise](noise.png)

The output noise is taken with the logic idle in its ready state at code 16, so R_filt is in. Below the filter's
corner near 260 Hz the density rises as 1/sqrt(f), which is flicker noise, and it was not broken down by device
below 10 kHz. At tt the density is 11 uV/rtHz at 10 Hz, 3.6 uV/rtHz at 100 Hz and 0.40 uV/rtHz at 1 kHz, and it
flattens at 25 to 31 nV/rtHz near 100 kHz. A block that is sensitive to noise below a few kilohertz should filter
vref further.

![Supply rejection](psrr.png)

At tt and ss_cold the rejection from vdd to vref is lower below 100 Hz than at 1 kHz (71.3 and 58.2 dB at 10 Hz),
while at ff_hot it stays near 78 dB. Above 10 kHz it falls at every corner, to its least value of 49.0 to 49.7 dB
between 700 and 900 kHz.

## Simulation caveats

The body of res_xhigh_po has no temperature coefficient in ngspice (20.627 kOhm at -40 and at 27 C, 20.619 kOhm at
85 C for the 2 by 20 um unit). The PDK's model card gives the body a tc1 and a tc2, but ngspice reads the body as a
behavioural source and drops them. The current that VREF_core drives through RF into Q3 is therefore flat in
simulation, and its temperature exponent is near 0. Every figure over temperature in this datasheet is for that flat
body.

With the card's tc1 and tc2 restored to the bodies, the box coefficient fails the specification's 40 ppm/C at every
corner. Every junction current in the core and in Q3's branch is set by a voltage across res_xhigh_po, so each then
follows 1/R(T). Each junction drop gains a term of first order in temperature, and the PTAT weight, which was solved
with flat resistors, does not cancel it, so VREF's slope moves. The supply currents at ss_cold and ff_hot move with
the resistors as well. The two-temperature production trim of the curvature weight is not built, and no run here
shows whether it would take that slope out. No bench of the project runs with the coefficient restored. The failure
was seen in a run outside them, with each body replaced by a plain resistor that keeps the card's tc1, tc2 and other
terms, and the cause given here is a hand estimate.

The body of res_xhigh_po also makes no noise in ngspice's .noise. The noise bench adds each body's 4kT/R through its
own transfer to vref, so the figures include the resistors' thermal noise (R_filt gives 14.9 nV/rtHz of the 45.7 at
tt). Any excess (flicker) noise of the resistor bodies in silicon is not modelled and is not in the figures.

At ss_cold the operating point of the whole analog part can fail every ngspice method, and a 6 ms transient then
takes its place. That point stops a millivolt or two from the true one. The benches check VREF and the filter node
and give no figure from a false point, and the held-code sweeps start each temperature from a solved neighbour and
finish a fallback point with Newton from its own nodes. The noise and rejection figures at ss_cold were taken at such
a fallback point (the logs of both runs show ngspice's transient operating point, and in the CI run they took 146
and 181 s against 2 to 3 s at the other corners), so they describe the circuit around a point that can be a
millivolt or two off.

In the search and start-up runs the logic's clock is a digital source (5 MHz from reset release) driving the
co-simulated logic, not a pulse on the clk pin through a source resistance. The clk pin feeds nothing but the logic's
input slicer, and the logic's outputs still reach the analog blocks through the PDK's inverters with their own edges.
The power-down bench keeps the clock on the pin.

ngspice has no periodic noise analysis, and its devices are silent in a transient. The output noise is therefore
from .noise at the ready state, where the latch clock is stopped, and says nothing about the noise during the search.

A 150 ns low pulse on en once ready is high is run on the whole circuit (the startup bench's 10 us ramp run goes on
past its own window, at every corner). The IP powers down within 4 ns of en's fall (pd high, ready low), and calibrates again from en's
rise, with ready and VREF within 0.5% 36.19 us later at all three corners in the CI run of abd7fca. The power-down
clamp pulls vref to ground through the pulse and the reset cycles after it, and VREF comes back with the restart
(1.144 V 10 us after en's rise at tt, 1.085 V in the search at 20 us), within 0.5% of its final value when ready
rises.

# asstrim

asstrim is a curvature-corrected bandgap reference for the receive side of a SKY130 transceiver, designed at
transistor level on the sky130A kit. It gives a VREF near 1.15 V to the receiver's ADC and synthesizer bias. At
power-up it trims its own amplifier offset, then raises ready.

An op-amp-forced PTAT core on pnp_05v5 junctions at a 1:8 emitter ratio sets a current, and an output branch adds a
junction drop to it. A third junction, biased by a copy of VREF_core across a res_xhigh_po resistor, is differenced
against a core junction through two R3 resistors, which removes part of the remaining bow. An RC filter takes the
core's noise off VREF, and a unity-gain buffer drives the ADC's reference input from the filtered node. A small
state machine runs a successive approximation on a 5-bit current DAC in the OTA: each trial runs the loop closed at
its own code, then opens it with the inputs shorted and half a code taken off, and lets a StrongARM latch decide
the sign.

```
 vdd ─┬─────────┬──────────┬──────────────┬──────────────┐
      M1        M2         M3             M4             vi: VREF_core forced across RF,
      │a        │b         │vrefc         │y               mirrored by M4 into Q3
      Q1 (1)    R1         R2             Q3 (1)
      │         │          │              ├─ R3 ── a
     ─┴─        Q2 (8)     Q_out (1)      └─ R3 ── b
 OTA(+b, -a) ── hold switch ── vg (gates of M1 to M3) ── C_hold      start-up injector ── vg
 vrefc ── R_filt 20 MOhm (bypassed until ready) ── vfilt ── C_filt 30 pF
 vfilt ── buffer (unity gain, C_out 20 pF) ── vref ── ADC reference input
 DAC ──> OTA first stage      latch(OTA out, copy of vg) ──> ctrl (SystemVerilog) ──> trim[4:0], ready
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 5 MHz calibration clock, running from reset release until ready |
| en | in | high to run; low powers the IP down at once, and the next rise repeats start-up and calibration |
| rst_n | in | active-low reset, released at the end of the supply ramp |
| vref | out | buffered reference; drives a switched-capacitor ADC reference input (50 fF each 1 us is the bench load) |
| ready | out | high once calibration is done and VREF has settled |
| trim[4:0] | out | code chosen by the search, offset binary, 16 is zero |

## Results

The circuit works at every corner with the logic co-simulated, and every locked row is met at tt, ss_cold and
ff_hot: the transistor rows, the Verilog-A model within 0.73 mV of the extracted core, the logic's bench, and its
flow with positive slack and no routing violation. The search rounds to the nearest code: every one of the 30 mismatch samples and of the nine
code-error runs at -4.2, -0.6 and +3.6 mV chose its ideal code, and the spread of VREF after calibration fell from
4.58 to 2.84 mV. What is still missed is the start-up's settling before the search and the bow at tt. Every figure below comes from the CI run of 2026-12-26 (`bash .ci/run` on a clean clone of abd7fca,
last line SIGNOFF OPEN, every figure the same as on 9faa2f2) on the extracted core with the other blocks as schematics, unless its row names the model,
the Icarus bench or the OpenROAD flow. doc/datasheet.md gives the same rows with their plots. The
list of what is still open, with the figure of each miss, is signoff/pending, and the crossings of the ranges are in
doc/crossings.md.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VREF once ready (10 us ramp) | 1.10 to 1.30 V | 1.1477 V | 1.1457 V | 1.1492 V | met |
| Settling from the ramp's end, 10 and 100 us ramps | 40 us | 36.04 us | 36.04 us | 36.04 us | met |
| Supply current once ready | 70 uA | 67.5 uA | | | met |
| Box coefficient after calibration | 40 ppm/C | 10.39 | 12.07 | 19.93 | met |
| Box coefficient, stretch | 12 ppm/C | 10.39 | | | met (stretch) |
| Sigma of VREF after calibration, 30 samples | 5 mV | 2.82 mV | | | met |
| Sigma of VREF before calibration, 30 samples | | 19.6 mV | | | printed |
| Output noise at 10 kHz | 250 nV/rtHz | 45.7 | 39.1 | 57.6 | met, and the stretch of 120 |
| Supply rejection at 1 kHz | 45 dB | 75.5 | 65.6 | 77.8 | met |
| Core loop phase margin | 50 deg | 56.5 | 59.8 | 59.6 | met |
| Offset trim reach | 8 mV | 9.21 | 9.03 | 9.62 | met |
| Latch offset at the OTA input | 250 uV | -35.3 | -35.4 | -50.8 | met |
| Latch offset, 30 samples, mean and 3 sigma | 250 uV | -47.4 to -25.3 | | | met |
| Verilog-A model against the extracted core over temperature (model) | 1 mV | 0.32 | 0.34 | 0.72 | met |
| Logic bench failures, 398 cases (Icarus) | 0 | 0 | | | met |
| Worst setup and hold slack, slow and fast corners with 5% derate (OpenROAD flow) | 0 ns | 116.65, 0.147 | | | met |
| Routing violations (OpenROAD flow) | 0 | 0 | | | met |

The 30 mismatch samples chose codes 12 to 19, each its ideal code (the code whose held operating point leaves the
smallest V(B) - V(A)), against 19 of 30 one code below it in the run before the half unit. VREF after trim spans
1143.8 to 1154.4 mV with a mean of 1149.2 mV.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Chosen and ideal code | 15 | 16 | 17 | 19 | 16 | 19 | 17 | 15 | 17 | 19 | 16 | 18 | 15 | 19 | 15 |

| Sample | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Chosen and ideal code | 15 | 15 | 13 | 14 | 13 | 16 | 15 | 14 | 12 | 18 | 12 | 18 | 18 | 17 | 15 |

Rows of the project's own, from the design review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Search code error at -4.2, -0.6 and +3.6 mV | 1 code | 0, 0, 0 | 0, 0, 0 | 0, 0, -1 | met |
| Search code error at +8 and -8 mV (start-up runs) | 1 code | +1, 0 | +1, 0 | 0, 0 | met |
| VG droop in an open phase | 2 mV | -0.88 | -0.82 | -0.85 | met |
| Peak of VREF_core before the search, 10 and 100 us ramps | 50 mV | 24.2, 24.2 | -18.5, -18.6 | 30.5, 30.5 | met |
| VREF_core from its final value where the search begins, 10 and 100 us ramps | 1 mV | -1.89, -1.90 | -33.3, -33.3 | -0.29, -0.29 | missed at tt and ss_cold |
| Start-up with +8 mV forced | 40 us | 36.04 | 36.04 | 36.04 | met |
| Start-up with -8 mV forced | 40 us | 36.04 | 36.04 | 36.04 | met |
| Box coefficient with +8 mV forced | 40 ppm/C | 2.80 | 10.96 | 10.97 | met |
| Box coefficient with -8 mV forced | 40 ppm/C | 29.57 | 22.12 | 34.10 | met |
| Trim step drift over temperature | 2% | 1.37 | 1.82 | 1.85 | met |
| VREF error under the switched-capacitor load | 1.1 mV | 0.69 | 0.83 | 0.55 | met |
| Kick left 700 ns after each sample | 0.56 mV | 0.14 | 0.17 | 0.06 | met |
| Buffer phase margin, C_out alone | 60 deg | 77.2 | 79.3 | 70.0 | met |
| Buffer phase margin, 50 pF more | 60 deg | 86.3 | 86.8 | 83.3 | met |
| V-I loop phase margin | 50 deg | 73.1 | 69.8 | 75.5 | met |
| Supply current with en low | 1 uA | | | 0.113 uA | met |
| Restart after a 150 ns low pulse on en in ready, from en's rise | 40 us | 36.19 | 36.19 | 36.19 | met |
| Bow after the best straight line (stretch) | 0.4 mV | 1.23 | | | missed (stretch) |
| Box coefficient and bow with R3 open (printed) | | 229 ppm/C, 2.07 mV | | | printed |

Four planted faults, each a patch in tests/faults/ that the sign-off applies to a copy, were caught in the same CI
run:

| Fault | Row that caught it | Figure under the fault |
|---|---|---|
| The copy feeding the trim DAC's unit diode drawn 1.5 um wide in place of 2 um (the model bench at tt fitted a step of 451 uV under it, against 632 uV) | trim reach | 5.98 to 6.85 mV against 8 |
| The V-I loop's compensation capacitor drawn 31 by 3.1 um in place of 31 by 31 um | V-I loop phase margin | 32.3 to 38.3 deg against 50 |
| The logic's release state clearing the trial bit in place of the decided one | logic bench | 7,718 failures |
| An outer Q2 unit of the drawn array made a dummy (signoff/core.toml) | LVS of the drawn core | mismatch |

The signed code error is 0 in 42 of the 45 runs that compare the chosen code with the ideal one, +1 in the start-up
runs with +8 mV forced at tt and ss_cold, where the balance lies near code 3.3 so the decision at code 4 leans up,
and -1 in the code-error run at +3.6 mV at ff_hot. M3 is drawn 0.6% narrower than M1 and M2 since dfd0b4f, which
takes a residual slope of about 9 uV/K off VREF: the box coefficient at tt went from 15.17 to 10.39 ppm/C, under the
12 ppm/C stretch, and at ff_hot from 28.03 to 19.93, while VREF fell by about 2.4 mV (doc/notes/box-tc-stretch.md).

The drawn core passes on its own (`signoff run signoff/core.toml` in the same CI run: DRC, LVS, extraction, the
core_vrefc row and the planted layout fault, last line SIGNOFF PASS). The last CI run, on a060d8c (documents and the
pending list only after abd7fca), took 1,058 s of wall time on 8 cores, and the benches' own run times add up to
6,797 s (scripts/bench_times.py on the run's bench folders), under the 8,000 s aimed at. The run before it, on
532bc1c, took 985 s and 6,619 s. The same benches gave 8,757 and 9,258 s on 9faa2f2 and abd7fca, so the sum moves by
more than a third from run to run, and what moved it was not traced. Before the enable pulse moved onto the start-up
run and the comparator's trials went to reltol 1e-4, the benches gave 7,916 and 9,625 s on bd03dac and a1eaf1b. The
table by bench and what cut it are in doc/notes/ci-bench-time.md.

## Layout

The core (junctions, ratio resistors and dummies) is drawn by layout/core.py: the kit's PNP cell in a 5 by 7
common-centroid array above one interdigitated row of 86 res_xhigh_po units, 218.0 by 74.1 um. Q1 sits on the
middle unit, which is also the centroid of the eight Q2 units, with Q_out and Q3 on either side. `signoff run
signoff/core.toml` checks it on its own (DRC in the kit's KLayout deck and in Magic, LVS, extraction, the planted
layout fault), and every bench of signoff/asstrim.toml simulates its extracted netlist (Magic, capacitance only)
in place of circuits/core.sp. The other blocks are still schematics with estimated wire loads, so signoff words
each row "on the schematic". doc/core-layout.md describes the placement.

![Core layout](doc/core-layout.png)

## Use

The project needs the machine's `signoff` command, ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every failure is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make startup` | the whole circuit from power-up at typical, with the logic co-simulated |
| `make test` | the unit tests of the project's own measurements, and the logic bench |
| `make fit` | the junction fit of eta and m, and the weights, recorded in doc/fit.toml |
| `make gmid` | gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the three corners |
| `make layout` | the drawn core, build/gds/core.gds, from layout/core.py |
| `make layout-png` | the picture of the layout in doc/core-layout.png |
| `make crossings` | each block's shortest bench at the crossings of the ranges (signoff/crossings.toml), run once outside CI |
| `make signoff` | `signoff run signoff/asstrim.toml`, the whole sign-off (CI also runs `signoff run signoff/core.toml`, the drawn core alone) |
| `python3 scripts/bench_times.py build/signoff/asstrim` | the run time of each bench, point and ngspice run of the last sign-off, from its bench folders |
| `make model` | the Verilog-A model of VREF, compiled by OpenVAF to build/model/asstrim.osdi, which every sign-off run loads |
| `make model-records` | VREF against code and supply over temperature from the model fitted at tt, recorded in doc/model-records.md |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd in build/flow, with its slack and routing figures (doc/ctrl-flow.md) |
| `make plots SIGNOFF_RUN=build/signoff/asstrim` | the datasheet's plots in doc/ from a sign-off run's bench folders (needs matplotlib: `python3 -m pip install matplotlib`) |
| `make datasheet SIGNOFF_RUN=build/signoff/asstrim RUN_LABEL="..."` | the result tables of doc/datasheet.md from that run's spec/values.csv and spec/table.md |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf subcircuit a file, the co-simulated logic (ctrl.sp) and the top level (asstrim.sp) |
| rtl/, tb/ | the calibration logic and its Icarus testbench |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | the command benches, the fit and the measurements that the benches print |
| tests/ | unit tests; tests/cases holds inputs written for them |
| layout/ | the gdstk script that draws the core, and the one that renders its picture |
| signoff/ | the configurations (the whole IP, the drawn core, the crossings), the benches they share, the copy of the locked limits, and the pending list |
| model/ | the Verilog-A model of VREF against temperature, supply and trim code |
| flow/ | the design configuration, constraints and script of the logic's OpenROAD flow |
| doc/ | datasheet and its plots, design review, crossings, core layout, fit record and design notes |

## Limitations

- The start-up clamp keeps VREF_core from overshooting, but VREF_core is still short of its value when the search
  begins, about 33 mV at ss_cold and 1.9 mV at tt. M3 first charges C_filt through the closed bypass, and R2 and
  Q_out then settle into it with a time constant of about 3 us. The search still finds its code within one step at
  every offset run (code_error bench), and the longer wait before ready (32 cycles) lets the filter take a settled
  VREF_core (doc/notes/startup-ota-wake.md, doc/notes/resettle-filter-capture.md).
- The OTA carries VREF's sensitivity to its own offset with a gain of about 15. The trim DAC's units follow IF
  through a mirror of one MF copy, so the step drifts 1.31, 1.64 and 1.85% over temperature at tt, ss_cold and
  ff_hot, where the input pair's gm sets most of what is left (doc/notes/dac-gm-tracking.md). The flat step also
  showed the core's own slope at its typical code, 15.2 ppm/C at tt, which M3 drawn 0.6% narrower than M1 and M2
  takes back under the 12 ppm/C stretch (doc/notes/box-tc-stretch.md).
- The trim DAC's current is flat while the OTA's bias follows VG, so a high code held with a starved bias used to
  hold the loop in low states (VREF_core 0.78 to 0.92 V at ss_cold). The OTA limits what the DAC sources into its
  folding node and turns the excess into the dacn mirror (doc/notes/vi-second-state.md).
- M3 works at half the VSD of M1 and M2, so the core alone gives about 40 dB of supply rejection at 1 kHz with ff
  devices, 85 C, 1.62 V and low resistors. R_filt of 20.6 MOhm makes up the rest (doc/notes/rejection-fast-low-supply.md).
- The bow at tt is near 1 mV, because the two R3 carry up to 1.2 uA of Q3's 7 uA and give its current an exponent
  of 0.38. A follower on the R3 pair removes that on the schematic but upsets the start-up, and the counts of the
  junction fit (doc/fit.toml) rest on a flat current in Q3 and give 107 ppm/C, so the core keeps its first-cut
  counts (doc/notes/third-junction-current.md).
- In ngspice the body of res_xhigh_po has no temperature coefficient and no thermal noise. The noise bench adds each
  body's 4kT/R itself. The box coefficient holds for the flat body only, and with the model card's tc1 and tc2
  restored it fails the specification's 40 ppm/C at every corner (doc/datasheet.md, Simulation caveats).
- At ss_cold the operating point of the whole analog part can fail every ngspice method from the shared node set,
  and a 6 ms transient takes its place (the `[spice]` setting in signoff/benches.toml). It stops a millivolt or two
  from the true point, so benches check VREF and the filter node and give no figure from a false point. The
  held-code runs start each further code and each temperature from a solved neighbour's nodes, and finish a point
  that took the transient with Newton from its own nodes (doc/notes/tempco-sweep-fallback.md).
- In the search and start-up runs the logic's clock is a digital source (5 MHz from reset release), not a pulse on
  the clk pin through a source resistance. The clk pin feeds nothing but the co-simulated logic's input slicer, and
  a pulse source's edges took two thirds of the time points. The logic's outputs still reach the analog blocks
  through the kit's inverters with their own edges, and the power-down bench keeps the clock on the pin
  (doc/notes/ci-bench-time.md).
- res_xhigh_po lands on false operating points inside R_filt now and then; the held-code runs solve such a point
  again 0.01 K away (doc/notes/filter-false-point.md). The trim bench does the same for a held code, and a search
  whose first operating point overflows runs again 0.01 K away (doc/notes/trim-search-retries.md). The trim bench
  solves without source stepping, which overflowed inside res_xhigh_po at tt.

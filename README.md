# asstrim

asstrim is a curvature-corrected bandgap reference for the receive side of a SKY130 transceiver, designed at
transistor level on the sky130A kit. It gives a VREF near 1.16 V to the receiver's ADC and synthesizer bias. At
power-up it trims its own amplifier offset, then raises ready.

An op-amp-forced PTAT core on pnp_05v5 junctions at a 1:8 emitter ratio sets a current, and an output branch adds a
junction drop to it. A third junction, biased by a copy of VREF_core across a res_xhigh_po resistor, is differenced
against a core junction through two R3 resistors, which removes part of the remaining bow. An RC filter takes the
core's noise off VREF, and a unity-gain buffer drives the ADC's reference input from the filtered node. A small
state machine runs a successive approximation on a 5-bit current DAC in the OTA: each trial runs the loop closed at
its own code, then opens it with the inputs shorted and lets a StrongARM latch decide the sign.

```
 vdd ─┬─────────┬──────────┬──────────────┬──────────────┐
      M1        M2         M3             M4             vi: VREF_core forced across RF,
      │a        │b         │vrefc         │y               mirrored by M4 into Q3
      Q1 (1)    R1         R2             Q3 (1)
      │         │          │              ├─ R3 ── a
     ─┴─        Q2 (8)     Q_out (1)      └─ R3 ── b
 OTA(+b, -a) ── hold switch ── vg (gates of M1 to M3) ── C_hold      start-up injector ── vg
 vrefc ── R_filt 10 MOhm (bypassed until ready) ── vfilt ── C_filt 30 pF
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

The circuit works at every corner with the logic co-simulated, and the search finds the code at typical and over
mismatch, but several rows of the start-up and the trim are still missed, and no layout is drawn yet. Every figure
below is on the schematic and comes from the CI run of 2026-12-25 (`bash .ci/run` on a clean clone, 28 minutes on
8 cores), unless a cell names a `signoff sim` run. The list of what is still open, with the figure of each miss, is
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VREF once ready (10 us ramp) | 1.10 to 1.30 V | 1.1612 V | 1.1608 V | 1.1515 V | met |
| Settling from the ramp's end, 10 us ramp | 40 us | 32.84 us | 32.84 us | 32.84 us | met |
| Settling from the ramp's end, 100 us ramp | 40 us | 32.84 us | 32.84 us | no value | missed at ff_hot |
| Supply current once ready | 70 uA | 66.6 uA | | | met |
| Box coefficient after calibration | 40 ppm/C | 7.58 | 15.18 | 29.49 | met |
| Box coefficient, stretch | 12 ppm/C | 7.58 | | | met (stretch) |
| Sigma of VREF after calibration, 30 samples | 5 mV | 4.20 mV | | | met |
| Sigma of VREF before calibration, 30 samples | | 20.5 mV | | | printed |
| Output noise at 10 kHz | 250 nV/rtHz | 59.9 | 48.8 | 86.2 | met, and the stretch of 120 |
| Supply rejection at 1 kHz | 45 dB | 72.2 | 55.7 | 75.9 | met |
| Core loop phase margin | 50 deg | 59.0 | 62.4 | 62.1 | met |
| Offset trim reach | 8 mV | 9.68 | 10.73 (`signoff sim`) | 9.95 | met |
| Latch offset at the OTA input | 250 uV | -27.4 | -19.8 | -35.2 | met |
| Latch offset, 30 samples, mean and 3 sigma | 250 uV | -35.7 to -15.7 | | | met |
| Logic bench failures | 0 | 0 | | | met |

In the 30 mismatch samples the search chose the ideal code 11 times and one code below it 19 times (codes 11 to
19), because a successive approximation rounds down. VREF after trim spans 1148.4 to 1164.8 mV.

Rows of the project's own, from the design review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Search code error, offsets of -7.8 to +7.8 mV | 1 code | 0 to 1 | 0 to 1 (`signoff sim`) | 0 to 1, and 4 at +7.8 mV | missed at ff_hot |
| VG droop in an open phase | 2 mV | -0.97 | -0.95 | -0.94 | met |
| Peak of VREF_core before the search, both ramps | 50 mV | 581 | 424 | 733 | missed |
| VREF_core from its final value where the search begins | 1 mV | 0.03 | 3.54 | -0.44, and 245 with the 100 us ramp | missed at ss_cold and ff_hot |
| Start-up with +8 mV forced | 40 us | 32.84 | 32.84 | no value | missed at ff_hot |
| Start-up with -8 mV forced | 40 us | 32.84 | no value (VREF 0.51% low at ready, `signoff sim`) | 32.84 | missed at ss_cold |
| Box coefficient with +8 mV forced | 40 ppm/C | 92.0 | 137.6 | 44.1 | missed |
| Box coefficient with -8 mV forced | 40 ppm/C | 152.7 (`signoff sim`) | not run | not run | missed |
| Trim step drift over temperature | 2% | no value | 15.3 (`signoff sim`) | no value | missed |
| VREF error under the switched-capacitor load | 1.1 mV | 0.69 | 0.86 | 0.55 | met |
| Kick left 700 ns after each sample | 0.56 mV | 0.14 | 0.19 | 0.06 | met |
| Buffer phase margin, C_out alone | 60 deg | 77.2 | 79.3 | 70.0 | met |
| Buffer phase margin, 50 pF more | 60 deg | 86.3 | 86.8 | 83.3 | met |
| V-I loop phase margin | 50 deg | 64.2 | 62.2 | 69.6 | met |
| Supply current with en low | 1 uA | | | 0.113 uA | met |
| Bow after the best straight line (stretch) | 0.4 mV | 0.96 | | | missed (stretch) |
| Box coefficient and bow with R3 open (printed) | | 223 ppm/C, 1.98 mV | | | printed |
| Verilog-A model, flow of the logic | | | | | not built |

## Use

The project needs the machine's `signoff` command, ngspice 45, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off, and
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

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf subcircuit a file, the co-simulated logic (ctrl.sp) and the top level (asstrim.sp) |
| rtl/, tb/ | the calibration logic and its Icarus testbench |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | the command benches, the fit and the measurements that the benches print |
| tests/ | unit tests; tests/cases holds inputs written for them |
| layout/ | the gdstk script that draws the core, and the one that renders its picture |
| signoff/ | the configurations (the whole IP, the drawn core, the crossings), the benches they share, the copy of the locked limits, and the pending list |
| doc/ | design review, crossings, core layout, fit record and design notes |

## Limitations

- VREF_core still runs toward the supply for 2 to 8 us after the injector fires, because the OTA's bias wakes up
  only after VG has been pulled to ground. The settle state of 64 cycles lets the search start after the OTA has
  taken VG back at typical and at ss_cold, but at ff_hot with +8 mV of offset the core is not yet at its working
  point when the search begins, the start-up sense fires in an open phase, and the search ends 4 codes off.
- The trim DAC's current is flat while the OTA's bias follows VG, so a high code held with a starved bias used to
  hold the loop in low states (VREF_core 0.78 to 0.92 V at ss_cold). The OTA now limits what the DAC sources into
  its folding node and turns the excess into the dacn mirror (doc/notes/vi-second-state.md). The trim step bench
  still refuses code 31 at -40 C at tt and ff_hot, where the step is large enough to leave 2.3 and 3.1 mV at the
  OTA input against its 2 mV check.
- The OTA carries VREF's sensitivity to its own offset with a gain of about 15, and the flat DAC's step drifts
  10 to 15% over temperature (trim step bench, `signoff sim`), so a die trimmed far from code 16 misses the box
  coefficient (92 ppm/C at tt with +8 mV, 152.7 with -8 mV). A unit that follows the input pair's gm was tried and
  is not in the circuit (doc/notes/dac-gm-tracking.md).
- The successive approximation rounds down, so VREF after trim sits about half a step (4.5 mV) above its centred
  value; the spread is the same.
- The bow at tt is 0.96 mV, because the two R3 carry up to 1.2 uA of Q3's 7 uA and give its current an exponent
  of 0.38. The counts of the junction fit (doc/fit.toml) rest on a flat current in Q3 and give 107 ppm/C, so the
  core keeps its first-cut counts (doc/notes/third-junction-current.md).
- At ss_cold the operating point of the whole analog part fails every ngspice method from the shared node set, and
  a 6 ms transient takes its place (the `[spice]` setting in signoff/benches.toml). Benches check VREF and the
  filter node and give no figure from a false point.
- res_xhigh_po lands on false operating points inside R_filt now and then; the held-code runs solve such a point
  again 0.01 K away (doc/notes/filter-false-point.md).

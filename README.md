# asstrim

asstrim is a curvature-corrected bandgap reference for the receive side of a SKY130 transceiver, designed at
transistor level on the sky130A kit. It gives a VREF near 1.15 V to the receiver's ADC and synthesizer bias. At
power-up it trims its own amplifier offset, then raises ready.

An op-amp-forced PTAT core on pnp_05v5 junctions at a 1:8 emitter ratio sets a current, and an output branch adds a
junction drop to it. A third junction, biased by a copy of VREF_core across a res_xhigh_po resistor, is differenced
against a core junction through two R3 resistors, which removes most of the remaining bow. An RC filter takes the
core's noise off VREF. A small state machine shorts the OTA inputs, finds the offset with a StrongARM latch and
cancels it with a 5-bit current DAC.

```
 vdd ─┬─────────┬──────────┬──────────────┬──────────────┐
      M1        M2         M3             M4             vi: VREF_core forced across RF,
      │a        │b         │vrefc         │y               mirrored by M4 into Q3
      Q1 (1)    R1         R2             Q3 (1)
      │         │          │              ├─ R3 ── a
     ─┴─        Q2 (8)     Q_out (1)      └─ R3 ── b
 OTA(+b, -a) ── hold switch ── vg (gates of M1 to M3) ── C_hold      start-up injector ── vg
 vrefc ── R_filt 10 MOhm (bypassed until ready) ── vref ── C_filt 10 pF ── ADC reference input
 DAC ──> OTA first stage      latch(OTA out, copy of vg) ──> ctrl (SystemVerilog) ──> trim[4:0], ready
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 5 MHz calibration clock, running from reset release until ready |
| en | in | high to run; low powers the IP down at once, and the next rise repeats start-up and calibration |
| rst_n | in | active-low reset, released at the end of the supply ramp |
| vref | out | filtered reference; the load must draw no DC current (see Limitations) |
| ready | out | high once calibration is done and VREF has settled |
| trim[4:0] | out | code chosen by the search, offset binary, 16 is zero |

## Results

This is the first cut: every block is at transistor level and the whole circuit works at typical with the logic
co-simulated, but the corners, mismatch and layout are not closed. Every figure below is on the schematic (no
layout is drawn yet) and comes from the CI run of 2026-12-25 (`bash .ci/run` on a clean clone, 9 minutes on
8 cores). The list of what is still open, with the figure of each miss, is signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VREF once ready (10 us ramp) | 1.10 to 1.30 V | 1.1508 V | 1.2671 V | 1.1524 V | met; at ss_cold only because the search went wrong |
| Settling from the ramp's end (10 and 100 us ramps) | 40 us | 22.8 us | not settled | 22.8 us | missed at ss_cold |
| Supply current once ready | 70 uA | 65.5 uA | | | met (typical only) |
| Box coefficient after calibration | 40 ppm/C | 16.6 | 80.3 | 45.5 | missed at ss_cold and ff_hot |
| Box coefficient, stretch | 12 ppm/C | 16.6 | | | missed (stretch) |
| Sigma of VREF after calibration, 30 samples | 5 mV | 16.4 mV (27 samples) | | | not measured: 3 samples failed in ngspice, and the other 27 miss |
| Sigma of VREF before calibration | | 19.8 mV (27 samples) | | | printed |
| Output noise at 10 kHz | 250 nV/rtHz | 137 | 104 | 223 | met; stretch of 120 missed at tt and ff_hot |
| Supply rejection at 1 kHz | 45 dB | 70.1 | 49.5 | 78.4 | met |
| Core loop phase margin | 50 deg | 67.3 | 70.2 | 70.1 | met |
| Offset trim reach | 8 mV | 9.56 | 10.06 | 9.88 | met |
| Latch offset at the OTA input | 250 uV | -153 | 11.6 | -25.6 | met |
| Latch offset, 30 samples, mean and 3 sigma | 250 uV | -240 to +164 (28 samples) | | | not measured: 2 samples failed in ngspice |
| Logic bench failures | 0 | 0 | | | met |
| Supply current with en low (project row) | 1 uA | | | 0.091 uA | met |
| Verilog-A model, flow of the logic | | | | | not built |

The fit of the junction (`make fit`, recorded in doc/fit.toml) gives eta = 5.49 and m = 0.0005 at tt, so
W = R2/R3 = 4.49 and R2/R1 = 6.78.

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
| `make signoff` | `signoff run signoff/asstrim.toml`, the whole sign-off (as CI runs it) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf subcircuit a file, the co-simulated logic (ctrl.sp) and the top level (asstrim.sp) |
| rtl/, tb/ | the calibration logic and its Icarus testbench |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | the command benches, the fit and the measurements that the benches print |
| tests/ | unit tests; tests/cases holds inputs written for them |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, fit record and design notes |

## Limitations

- VREF has a 10 MOhm output resistance once ready (R_filt), so its load must be a gate. A switched-capacitor
  reference input that averages 60 nA pulls VREF from 1.15 V to 0.54 V. A buffer after the filter is planned.
- The OTA carries VREF's sensitivity to its own offset with a gain of about 15 (an operating point at tt with
  +1 and -1 mV forced at the OTA gave -15.3 and -15.1), so any drift of the trim step over temperature reaches
  VREF fifteen-fold.
- VREF_core still runs to the supply for 2 to 8 us after the injector fires, because the OTA's bias wakes up only
  after VG has been pulled to ground. The settle state of 64 cycles lets the search at ss_cold start after the
  OTA has taken VG back (code 15, VREF 1.160 V, ready 29.2 us after the 10 us ramp), but the peak and settled-core
  rows are missed.
- The mismatch spread of VREF is 16.4 mV after calibration and 19.8 mV before it (27 samples), far above the 5 mV
  limit. Most samples pick codes 15 to 17, so the spread comes from the core and its mirror, not from the OTA.
  The cause has not been found yet.
- The temperature sweeps of the held code can still land on a false operating point of res_xhigh_po with an
  offset forced or R3 opened; such a run fails rather than enter a figure.
- The start-up block draws 45 to 76 nA once the core runs.
- The OTA draws about 27 uA, and the whole IP 65.5 uA at tt against the 70 uA limit.
- The fit of eta and m (doc/fit.toml) asks for R2/R1 = 6.78 and R2/R3 = 4.49; the core still has the first-cut
  7.5 and 4.17, which leaves a bow of 16.6 ppm/C at tt.

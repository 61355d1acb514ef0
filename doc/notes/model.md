# Verilog-A model of VREF

The model (model/asstrim.va, compiled by OpenVAF with `make model`) gives VREF against temperature, supply and trim
code. It has the pins vref, vdd and vss, and the trim code is an instance parameter (`nbg vref vdd 0 bandgap
code=16`). Every other parameter is on the model card. The model bench fits them at its corner from block runs of
the circuit, then runs the model in ngspice and compares it with the circuit over temperature.

## Equations

With x = T/T0 and T0 = 300.15 K, each junction drop is written as in the junction fit:

VEB(T) = VG0 − (VG0 − VEB0)·x − (η − m)·VT0·x·ln x

and VREF is the sum of six terms:

VREF = VEB,out(T) + (R2/R1)·VT·ln 8 + W·(VEB1 − VEB3) + G·(offset − code·step) + S·(VDD − VDD0) + buffer

The output junction Q_out uses its own VEB0 and its current's exponent m_out. Q1's current is PTAT (exponent 1) and
Q3's has the exponent m, so the curvature term W·(VEB1 − VEB3) reduces to W·((VEB1,0 − VEB3,0)·x + (1 − m)·VT·ln x).
The gain G, the offset and the step each carry a quadratic in T − T0 (`gain_tc1`, `gain_tc2` and so on), because
the OTA's offset and the DAC's step both drift with temperature.

## How each parameter is found

Every parameter comes from runs that the bench makes at its own corner, on the extracted core with the other blocks
as schematics. Nothing is read from an earlier run.

| Parameters | Run | Fit |
|---|---|---|
| VG0, VEB,out0, m_out | code 16 held from -40 to 85 °C (the same 26 points as the tempco bench's sweep), node eout | junction fit of Q_out's drop |
| η, VEB1,0 | the same sweep, node a | junction fit of Q1's drop, η = excess + 1 |
| VEB3,0, m | the same sweep, nodes a and y | least squares of VEB1 − VEB3 on x and VT0·x·ln x |
| R2/R1, W | the same sweep, nodes vrefc and eout | least squares of VREF_core − VEB,out on VT·ln 8 and the measured VEB1 − VEB3 |
| G, step and their drift | codes 12, 16 and 20 held at the corner and at two more temperatures (-40 and 85 °C, or 25 °C in place of the corner's own end) | step from V(B) − V(A) against code, G from VREF against V(B) − V(A), a quadratic through the three temperatures |
| offset and its drift | the sweep's V(B) − V(A) plus 16 steps | quadratic over the 26 points |
| S | code 16 held 40 mV either side of the corner's supply, within 1.62 to 1.98 V | slope |
| buffer | code 16 held at the corner | VREF − VREF_core |

Before the junctions are fitted, every node of the sweep is taken back to V(B) = V(A) along its slope from the
three held codes, so that the OTA's share of VREF is carried by the offset term alone and not counted twice.

The offset line is put through code 16's own point, with the mean step over codes 12 to 20. The DAC's steps are not
equal (0.608 mV from 12 to 16 and 0.655 mV from 16 to 20 at tt), and a line fitted through all three codes missed
code 16 by 0.06 mV at the OTA input, about 0.95 mV at VREF. That line, with the offset held constant over
temperature, was the first cut, and it missed by 1.31 mV at tt. Code 16's V(B) − V(A) moves from -0.042 mV at
-40 °C to +0.014 mV at 85 °C, which is 0.84 mV at VREF, so the offset and the step were given their drift.

The model's m is about 0.37, not the 0.0005 of the junction fit. The fit feeds Q3 with a copy of the RF current
alone, while in the core the two R3 also carry (VEB1 − VEB3)/R3 each into Q3. From the sweep's VEB1 − VEB3 and
R3 of 12.4 kΩ that is -0.27 µA together at -40 °C and +0.96 µA at 85 °C at tt. W comes out near 4.5 rather than the
4.17 of the unit counts. The fit of the drops takes up whatever else moves VREF_core − VEB,out with temperature,
such as the output mirror's error, which was not measured on its own.

## Results

err_mv is the largest |model − circuit| over the 26 temperatures at code 16. The circuit's curve is
`calibration.held([16], sweep=True)`, each point a held operating point of the whole analog part. Each row is one
`signoff sim signoff/asstrim.toml model --corner CORNER --out build/runs/model_CORNER` on d3e638d, with ss_cold and
ff_hot run side by side and tt alone. The bench time runs from the run folder's header to the end of its command
log. The trim line's error is the largest distance of codes 12 and 20 from the offset line at the OTA input.

| Corner | err_mv | Bench time | G | Step | Trim line's error | S | m | R2/R1 | W |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.320 | 47 s | 15.22 | 631.7 µV | 94.7 µV | 0.31 mV/V | 0.368 | 7.550 | 4.524 |
| ss_cold | 0.349 | 113 s | 15.12 | 620.1 µV | 152.9 µV | 1.03 mV/V | 0.371 | 7.538 | 4.440 |
| ff_hot | 0.725 | 54 s | 15.27 | 647.9 µV | 68.2 µV | 0.18 mV/V | 0.365 | 7.562 | 4.596 |

At tt and ss_cold the error is the bow that the fit of VREF_core − VEB,out leaves (±0.3 mV). At ff_hot the buffer's
offset is held at its 85 °C value of +0.38 mV, while the sweep's VREF − VREF_core falls to 0.14 mV at 60 °C and to
nearly zero at -40 °C, so the model sits 0.2 to 0.7 mV high toward the cold end. At ss_cold code 16's first held
point takes the 6 ms transient fallback (61 s of the 113 s). The tempco bench starts that point from the end of its
search instead, which this bench does not run.

In the CI run of bd03dac, with M3 drawn 0.6% narrower, the bench gave 0.319, 0.340 and 0.721 mV at tt, ss_cold and
ff_hot, and took 193 s over the three corners.

## Limits of the model

The model treats the DAC as linear with the mean step of codes 12 to 20, so a code away from 16 is off by the
DAC's own step error. At tt codes 12 and 20 are each 0.095 mV off at the OTA input, 1.4 mV at VREF, in opposite
directions, and at ss_cold 0.15 mV, 2.3 mV at VREF. It carries the supply
slope measured near the corner over the whole range, and it holds the buffer's offset fixed. Codes near 0 and 31
were not held, because with no offset forced they put VREF on the start-up injector's trip at ss_cold.

# DAC step size and its temperature law

## Unit current

The DAC is all PMOS, since its ports have no vss. A unit is a string of 0.42/8 copies of MF on vgf. A first cut with 16 devices in series gave 33 nA per unit, not the 22 nA expected from the width ratio to MF (2/8 at 1.7 uA), because the narrow device carries more current per micrometre. The step came out at 0.86 mV. The unit is now a string of 24, and bit k has 2^k units (strings of 24, 12, 6 and 3, and two strings of 3).

## Temperature law (open)

The step must hold within 2% over -40 to 85 °C. The trim bench gives, at the three corners (signoff sim of the trim bench, run 2026-12-25):

| Corner | Range | Step at -40 °C | at 27 °C | at 85 °C |
|---|---|---|---|---|
| tt | 9.55 mV | 682 uV | 639 uV | 622 uV |
| ss_cold | 10.05 mV | 672 uV | 609 uV | 583 uV |
| ff_hot | 9.88 mV | 699 uV | 667 uV | 660 uV |

At tt the step is 6.7% larger at -40 °C and 2.7% smaller at 85 °C than at 27 °C. The lvt pair alone, on a PTAT current, already gives +3.5% and -0.9% at W/L 1600/0.35, and +5.3% and -1.6% at 1600/0.5, because the model's subthreshold slope factor grows toward the cold end. Even at an inversion coefficient well under 0.1 the step is not flat in this model. Sweeps of the pair with a bias that is part PTAT and part flat showed that about one quarter flat current flattens it to within 2% (W/L 800/0.5), but the OTA has no flat reference among its ports. A port for vgf on the OTA, or a flat part added through the DAC, would close this.

The units are no longer copies of MF on vgf. They hang on a mirror of one MF copy (doc/notes/dac-unit-copy.md),
because the narrow strings' ratio to MF fell with temperature, and that, not the pair, was most of the drift above.

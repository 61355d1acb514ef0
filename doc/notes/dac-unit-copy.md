# DAC unit copied from MF

The trim step is twice the DAC unit over the gm of one side of the input pair, so a flat step needs a flat unit as
well as a flat gm. The unit was a string of narrow 0.42/8 devices on vgf, taken as a fixed fraction of MF's current.
Hand operating points of the trim deck at code 16 (schematic, all three corners) show that it is not.

| Corner | MF unit at -40, 27 and 85 C | DAC unit | Unit over MF unit |
|---|---|---|---|
| tt | 0.867, 0.869, 0.870 uA | 27.6, 24.8, 22.9 nA | 0.0319, 0.0285, 0.0264 |
| ss_cold | 0.751, 0.753, 0.754 uA | 24.6, 21.1, 18.9 nA | 0.0328, 0.0280, 0.0250 |
| ff_hot | 1.022, 1.025, 1.028 uA | 32.0, 29.7, 28.3 nA | 0.0313, 0.0290, 0.0275 |

In the same runs one finger of the pair gives 4.25, 4.33 and 4.30 uS at tt, so twice the unit over sixteen fingers
comes to 812, 716 and 667 uV. The trim_step bench gave 822, 736 and 677 uV, so the narrow strings account for nearly
all of the drift. The narrow device carries about 1.6 times the current per square of MF's 2/8 device at tt and 27 C,
and more toward the cold end.

## Failures met on the way

These came up in the third pass of the note Trim step that tracks the input pair's gm. The mirrored DAC of the first row's fix is now
in the circuit, and the resistor bias of the second row is not.

| Run | What was seen | Cause | Fix |
|---|---|---|---|
| startup, ss_cold, 10 us ramp, with every unit a string of MF's own 2/8 device (36 in series for one unit) | code 24, VREF 0.974 V and VREF_core 36.9 mV off its final value where the search began | not isolated by a run. The strings put about 2600 um2 of gate on vgf against 2 pF of compensation, and the V-I loop's phase margin rose from 59.8 deg in the last CI run to 95.2 deg at tt (vi_loop), which points at a much slower vgf | one 2/8 copy of MF on vgf feeds an NMOS mirror, and the units are lvt 0.42/8 strings mirrored from a diode of the same strings |
| startup, ss_cold, 10 us ramp, with the cascode bias on a res_xhigh_po string and the mirrored DAC | VREF_core at 0.77 to 0.82 V from 20 to 35 us, the search ends at code 31 | the resistor bias, since the same DAC with the diode bias starts (code 15, VREF 1.1587 V). How it holds the loop low was not found | none yet, the bias is not in the circuit |
| loop, tt and ff_hot, with the cascode bias on a res_xhigh_po string | phase margin 46.9 and 46.2 deg, against 55.4 deg at tt with the diode | the string leaves nbc at a high impedance, since 0.45 pF on the string's top raised the margin to 50.2 deg at tt | 1.8 pF from nbc to vss, which gives 53.1, 57.0 and 51.0 deg at tt, ss_cold and ff_hot |

The last 2 to 3 deg lost at tt against the diode bias were not traced.

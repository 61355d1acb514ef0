# The V-I loop's margin once the DAC left vgf

The DAC's units used to be strings of 0.42/8 devices with their gates on vgf. When they moved onto a mirror of their
own (DAC unit copied from MF), about 170 um2 of gate came off vgf, the node that sets the V-I loop's dominant pole. The
loop's margin at ss_cold fell from 55.3 deg (the last CI run) to 48.3 deg with a crossover of 1.15 MHz (vi_loop,
ss_cold, schematic), against the project's 50 deg.

The obvious fixes each cost the start-up. Every run below is the vi_loop bench or the startup bench (10 us ramp) on
the schematic with the mirrored DAC, in a working copy of the project.

| Change at vgf | vi_loop margin, tt / ss_cold / ff_hot | Peak of VREF_core before the search, tt / ss_cold / ff_hot |
|---|---|---|
| none, 2 pF (31 x 31) | 51.9 / 48.3 / 56.3 deg | 25.6 / -18.4 / 32.5 mV |
| 3.3 pF (40 x 40) | 61.2 / 57.0 / 64.9 deg | 60.0 / 34.2 / 60.6 mV |
| 2.6 pF (35 x 35) | ss_cold 52.1 deg | 46.7 / 9.5 / 48.6 mV |
| 2 pF, V-I pair 0.6/8 instead of 1/8 | 61.3 / 56.9 / 65.3 deg | 49.7 / 8.8 / 54.3 mV |
| 2 pF with 62 kOhm in series | 72.9 / 69.7 / 75.4 deg | 23.6 / -19.8 / 30.1 mV |

A slower V-I loop wakes later, and while Q3 has no current the R3 pair draws from A and B, so the core runs high
until IF arrives. More capacitance or less gm buys margin with exactly that delay. The series resistor instead puts a
zero near the crossover (1/(2 pi 62k 2p) is 1.3 MHz) and leaves the large-signal slew alone. Three res_xhigh_po units
of 20.6 kOhm make it.

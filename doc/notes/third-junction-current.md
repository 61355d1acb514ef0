# What limits the curvature correction

The closed form W = (eta - 1)/(1 - m) assumes that Q3 runs at a current with exponent m near 0, since M4
copies IF = VREF_core/RF and res_xhigh_po has no temperature coefficient in ngspice. In the circuit Q3 also
feeds the two R3, and what they carry is the correction itself. Held-code sweeps at tt, code 15, printed
V(Y) - V(A) = VEB3 - VEB1: it runs from +1.45 mV at -40 C to -6.05 mV at 85 C, so the two R3 (12.4 kOhm each)
take 0.23 uA from Q3 when cold and give it 0.98 uA when hot. Against the 7.0 uA from M4, Q3's current rises
from 6.80 to 8.01 uA, an exponent of 0.38 rather than 0. A larger W makes it worse, because a smaller R3
carries more of Q3's current:

| R3 units shortened by | W | Slope, uV/K | Bow, mV | Box, ppm/C |
|---|---|---|---|---|
| 1 | 4.17 | +3.0 | 0.94 | 7.8 |
| 1.15 | 4.80 | +24 | 0.92 | 21.6 |
| 1.3 | 5.42 | +43 | 0.90 | 37.7 |
| 1.5 | 6.26 | +65 | 0.87 | 56.7 |

At 1.5 the second difference of VEB3 - VEB1 is nearly zero, so Q3's current has become almost PTAT and the
third junction adds no curvature at all.

The offset of the OTA bows the other way. V(B) - V(A) at code 15 runs 730, 701 and 719 uV at -40, 30 and
85 C, and G = 15.3 turns that into about 0.4 mV of convex bow at VREF, so the core's own bow is nearer 1.3 mV
than the 0.94 mV seen.

The counts from the fit (R2/R1 = 6.75 from 9 series by 4 parallel units, W = 4.5 from 2 by 4) give 1.123 V,
-121 uV/K and 107 ppm/C at tt in the same sweep, because the fit's W and its zero-slope R2/R1 both rest on a
flat current in Q3. The core keeps its first-cut counts (R2/R1 = 7.5, W = 4.17), which put the zero slope
near 27 C.

All runs are on the schematic, at tt, with `build/` copies of the project whose R3 units were shortened by the
factor given (so the exact values of W are nominal), through the held-code sweep of the tempco bench. To
bring the bow toward 0.4 mV, Q3's current must not carry the correction: a larger current in Q3 at the same
density (more units and more copies of MF), a lower core current with R1, R2 and R3 scaled up, or a buffer
between Y and the R3 pair.

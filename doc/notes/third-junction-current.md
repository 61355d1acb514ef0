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

## More current in Q3, and a follower on the R3 pair

Two more attempts were made on the schematic core at tt. Every figure below comes from the tempco bench (the search from power-up,
which chose code 15 in every run, then the held-code sweep), run from a configuration that takes the core from circuits/core.sp
rather than from the drawn layout. The first-cut core gives 0.86 mV, -4.3 uV/K and 7.30 ppm/C in that run, and
V(Y) - V(A) and Q3's emitter current, printed from the same sweep, give Q3 an exponent of 0.383 as before.

The cheap attempt doubles Q3's current at the same density: a second W3p40L3p40 unit in parallel (taken from an
inner dummy) and M4 of sixteen 2/8 units. The two R3 then carry half the share of Q3's current, and its exponent
falls to 0.255. The bow falls to 0.39 mV, but a smaller exponent makes VEB3 fall faster with temperature, so the
slope moves to +53 uV/K and the box coefficient to 46 ppm/C. The extra 7 uA also costs the supply current row
(74.7 uA against 70) and the start-up peak (70 mV against 50), both from the startup bench at tt with a 10 us ramp.

The second attempt removes the cause. A follower in the mirror block drives a new core port (ycopy) at the top of
both R3 from a copy of V(y), so Q3 carries M4's current alone. It is a pfet_01v8_lvt pair of 20/8 on a 0.47 uA
tail from VG, an nfet_01v8 mirror of 4/20, and an NMOS common-source output with a 0.47 uA PMOS source from VG.
Q3's exponent drops to 0.036, and to 0.005 once R3 is longer. With W left at 4.17 the bow turned convex, and a
diagnostic run with an ideal copy of V(y) in place of the output stage put the smallest bow near W = 2.5
(1.03 mV at 4.17, 0.47 at 3.13, 0.16 at 2.5). So with a flat current in Q3 the closed form's W = 4.49 is well
past the best count. The cause of that was not run down.

| What was changed | Run | Bow, mV | Slope, uV/K | Box, ppm/C | Cause |
|---|---|---|---|---|---|
| Nothing (first cut, W 4.17) | tempco, tt | 0.86 (0.85) | -4.3 | 7.30 | Q3 exponent 0.38 from the R3 currents |
| Q3 two units, M4 sixteen | tempco, tt | 0.39 (0.32) | +53 | 46.0 | exponent 0.26, so VEB3 is steeper and the slope rises |
| Follower, R3 as before (W 4.17) | tempco, tt | 1.45 (1.00) | +116 | 97.4 | exponent 0.04, W now overcorrects |
| Follower, R3 3 x 3 units (W 2.5) | tempco, tt | 0.41 (0.05) | -13.6 | 11.6 | slope from the new W and the follower's drift |
| Follower, R3 in groups of 4, 4, 4, 5 (W 2.63) | tempco, tt | 0.50 (0.09) | -2.4 | 3.93 | single points off the curve, see below |
| The same, sweep at reltol 1e-5 | tempco, tt | 0.092 | -2.2 | 1.86 | |
| Output stage 2/5 with a 6/1.25 sink limit | tempco, tt, reltol 1e-5 | 0.079 | -5.5 | 5.10 | start-up peak 57.7 mV |

Figures in parentheses are the same sweep deck solved again at reltol 1e-5. The bench solves each temperature at
ngspice's default reltol of 1e-3, where Newton stops within about a millivolt of VREF, and single temperatures
landed 0.1 to 0.4 mV below the curve (15 C in the first-cut run, -30 and 15 C at W 2.5). Near the 0.4 mV aim
those points set the figure. At 1e-5 every curve in the table is smooth. No point of the bench runs at 1e-5
needed a nudge, and one re-solved deck had a false point at -30 C that was solved again 0.01 K away.

The follower's offset moves VREF_core by -W times itself, about -2.6 Vos at W 2.63, and the search does not see
it. A constant offset leaves the slope alone and only its drift reaches it. In the last run V(ycopy) - V(y)
rose from 0.00 mV at -40 C to +0.71 mV at 85 C, about 5.7 uV/K, which is -15 uV/K at VREF and is taken up by
the R3 count. Its random part is not trimmed either, and no mismatch run was made.

The follower made start-up worse. With an 8/20 output device and no sink limit, VREF_core rose 193 mV above its
settled value before the search and was 4.5 mV off when the search began, against 50 and 1 mV (startup bench, tt,
10 us ramp). The first-cut core gives 32.9 and -0.32 mV there. The figures move with the output stage:

| Output stage | Peak, mV | Error at the search, mV | Supply, uA | Bow, mV |
|---|---|---|---|---|
| 8/20, no limit | 193 | +4.50 | 68.5 | 0.092 |
| 8/20 above a 12/5 limit | 54.2 | +5.27 | 68.4 | |
| 2/5 above a 3/1.25 limit | 7.5 | -1.27 | 68.4 | 0.49 |
| 2/5 above a 6/1.25 limit | 57.7 | +0.75 | 68.4 | 0.079 |

With the 3/1.25 limit the residue falls 0.38 mV at 85 C, the hot end of the range. No output stage tried meets
both start-up rows and the bow, so the core keeps its first-cut counts and no follower. What is left to do is a
follower that settles with the core at power-up, a mismatch run of its offset at W 2.63, the drawn core with the
ycopy port, and the tempco bench at ss_cold and ff_hot. The sweep's reltol deserves its own change either way.

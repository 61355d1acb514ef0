# Crossings of the operating ranges

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot, high
supply and low passives. We ran each block's shortest bench once more at four crossings of those ranges, outside
CI, with `make -j3 crossings` (signoff/crossings.toml, runs of 2026-12-25 on the netlist that has the drawn core,
the start-up clamp and the DAC limit). Every figure is from the extracted core with the other blocks as
schematics, and no mismatch.

| Crossing | Devices | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | -40 C | 1.98 V | high |
| ff_hot_lv | ff | 85 C | 1.62 V | low |
| ss_cold_low_r | ss | -40 C | 1.62 V | low |
| ff_hot_high_r | ff | 85 C | 1.98 V | high |

The issue's first case, ss at -40 C and 1.62 V, is the locked ss_cold corner itself, so its supply was crossed
instead (ss_cold_hv).

## Results

| Block and bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_low_r | ff_hot_high_r |
|---|---|---|---|---|---|---|
| core, tempco | box coefficient | 40 ppm/C | 10.41 | 8.40 | 10.73 | 7.38 |
| core, tempco | VG droop in an open phase | 2 mV | -0.87 | -0.90 | -0.88 | -0.77 |
| mirror, psrr | rejection at 1 kHz | 45 dB | 75.9 | 52.0 | **30.6** | 77.0 |
| vi, vi_loop | phase margin | 50 deg | 53.5 | 82.0 | 89.9 (loop gain 9.8 dB) | 57.1 |
| ota, loop | phase margin | 50 deg | 60.7 | 58.5 | 54.3 | 65.6 |
| dac, trim | reach at codes 0 and 31 | 8 mV | 10.71 | 9.93 | **no value** | 9.69 |
| latch, comparator | offset at the OTA input | 250 uV | -35.5 | -35.2 | -27.5 | -58.6 |
| startup, startup (10 us ramp) | settling | 40 us | 32.84 | 32.84 | 32.84 | 32.84 |
| startup, startup | VREF once ready | 1.10 to 1.30 V | 1.1608 | 1.1617 | 1.1622 | 1.1608 |
| startup, startup | peak of VREF_core above its final value | 50 mV | -0.06 | -167 | 11.6 | -10.5 |
| startup, startup | VREF_core from its final value at the search's start | 1 mV | **-4.96** | **-167** | **-1.44** | **-10.5** |
| filter and buffer, noise | noise at 10 kHz | 250 nV/rtHz | 48.7 | 84.3 | 62.4 | 65.1 |
| buffer, buffer_loop | phase margin, C_out alone | 60 deg | 79.4 | 70.5 | 76.3 | 73.7 |
| buffer, buffer_loop | phase margin, 50 pF more | 60 deg | 86.9 | 83.4 | 85.9 | 85.1 |

The supply current at ff_hot_lv is 91.9 uA once ready (startup bench). The specification states the supply current
at typical alone, so no limit applies there.

## Failing cases

**ss_cold_low_r, the V-I loop.** With slow devices at -40 C and 1.62 V, low resistors put IF above what MF (2/8)
can pass. At code 16 VGF sits at 63 mV (trim bench's start point), so MF has 1.56 V of VSG and the NMOS mirror that
pulls VGF down has no VDS left, and f still stands 52 mV below VREF_core. The trim bench's operating points show f
45 to 57 mV low at codes 0, 16 and 31, past the bench's 50 mV check, so the trim row gives no value. From the same points the reach would be 10.5 mV on each side. With the V-I loop's gain down to 9.8 dB the
supply reaches Q3's current through MF and M4, and the rejection at 1 kHz falls to 30.6 dB against 45. The box
coefficient there still holds (10.73 ppm/C). A wider MF, with M4 and the DAC's strings scaled with it, is the
likely mend, and was not tried. Both cases stay on signoff/pending.

**Every crossing, the start-up's settling.** VREF_core rises to its value from below and is still 1.4 to 167 mV
low where the search begins, as at the locked corners (the project row startup_settled, doc/notes/startup-ota-wake.md).
At ff_hot_lv it was still 167 mV low, yet the search chose code 15, as at the other crossings, and VREF settled
within 0.5% by 29.96 us. The case stays on signoff/pending under startup_settled.

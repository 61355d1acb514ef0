# Crossings of the operating ranges

The locked corners pair slow devices with cold, low supply and high passives, and fast devices with hot, high
supply and low passives. We ran each block's shortest bench once more at four crossings of those ranges, outside
CI, with `make -j3 crossings` (signoff/crossings.toml, runs of 2026-12-25). Every figure is from the extracted core
with the other blocks as schematics, and no mismatch.

| Crossing | Devices | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | -40 C | 1.98 V | high |
| ff_hot_lv | ff | 85 C | 1.62 V | low |
| ss_cold_low_r | ss | -40 C | 1.62 V | low |
| ff_hot_high_r | ff | 85 C | 1.98 V | high |

Slow devices at -40 C and 1.62 V are the locked ss_cold corner itself, so their supply was crossed instead
(ss_cold_hv).

## Results

The psrr, noise and startup rows are from runs on the netlist that CI signs off, with R_filt of 28 units
(`signoff sim signoff/crossings.toml BENCH --corner CROSSING`, one run of each). The other rows are from
`make crossings` on the netlist before R_filt was doubled, with MF already of two units; none of those benches has
R_filt in its loop. The trim bench then forced its cancelling offsets at a nominal step of 0.6 mV, where it
now takes 0.7 mV. A first pass, with MF of one unit, is described under the failing cases.

| Block and bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_low_r | ff_hot_high_r |
|---|---|---|---|---|---|---|
| core, tempco | box coefficient | 40 ppm/C | 15.71 | 9.22 | 9.16 | 17.48 |
| core, tempco | VG droop in an open phase | 2 mV | -0.87 | -0.91 | -0.88 | -0.75 |
| mirror, psrr | rejection at 1 kHz | 45 dB | 77.9 | 48.5 | 62.8 | 78.1 |
| vi, vi_loop | phase margin | 50 deg | 54.3 | 66.5 | 61.7 | 57.9 |
| ota, loop | phase margin | 50 deg | 60.5 | 59.1 | 53.7 | 65.4 |
| dac, trim | reach at codes 0 and 31 | 8 mV | 12.29 | 11.15 | 12.28 | 11.13 |
| latch, comparator | offset at the OTA input | 250 uV | -35.4 | -35.2 | -27.5 | -58.6 |
| startup, startup (10 us ramp) | settling | 40 us | 36.04 | 36.04 | 36.04 | 36.04 |
| startup, startup | VREF once ready | 1.10 to 1.30 V | 1.1616 | 1.1625 | 1.1618 | 1.1493 |
| startup, startup | peak of VREF_core above its final value | 50 mV | 27.3 | -159 | 21.8 | -3.1 |
| startup, startup | VREF_core from its final value at the search's start | 1 mV | **3.36** | **-159** | **3.03** | **-3.86** |
| filter and buffer, noise | noise at 10 kHz | 250 nV/rtHz | 39.2 | 57.0 | 43.9 | 50.3 |
| buffer, buffer_loop | phase margin, C_out alone | 60 deg | 79.4 | 70.5 | 76.3 | 73.7 |
| buffer, buffer_loop | phase margin, 50 pF more | 60 deg | 86.9 | 83.4 | 85.9 | 85.1 |

The supply current at ff_hot_lv is 92.1 uA once ready (startup bench). The specification states the supply current
at typical alone, so no limit applies there.

## Failing cases

**ss_cold_low_r, the V-I loop (mended).** In the first pass, with MF of one unit, low resistors at ss, -40 C and
1.62 V raised IF beyond what MF could pass. VGF sat at 63 mV at code 16, the NMOS mirror that pulls it down had no
VDS left, and f stood 45 to 57 mV below VREF_core, so the trim bench gave no reach and the rejection at 1 kHz was
30.6 dB. MF is now two units, with M4 and the DAC scaled alike, which gives 12.28 mV of reach and 62.0 dB there.

**ff_hot_lv, the rejection (mended).** At ff, 85 C and 1.62 V with low resistors the rejection at 1 kHz was 44.3 dB
against 45. M3 works there at 0.47 V of VSD against 0.98 V for M1 and M2, and the core loop cannot cancel the
difference of their output conductances. R_filt is now twice as long, which gives 48.5 dB
(doc/notes/rejection-fast-low-supply.md).

**ff_hot_high_r, the start-up (mended).** At ff, 85 C and 1.98 V with high resistors the search chose code 16,
and VREF was 1.1465 V when ready rose against a final 1.1498 V, so it entered its 0.5% band only at 59.22 us,
against 40. The last code was applied only 16 cycles before the filter's bypass opened, so the filter kept a
VREF_core that had not settled and then crept toward it through R_filt (doc/notes/resettle-filter-capture.md). The
logic now waits 32 cycles, and the same crossing settles at 36.04 us (VREF 1.1493 V at ready).

**Every crossing, the start-up's settling.** VREF_core is 3.0 to 159 mV from its value where the search begins,
as at ss_cold (the project row startup_settled, doc/notes/startup-ota-wake.md). At ff_hot_lv it was still 159 mV
low, yet the search chose code 15, as at two other crossings, and VREF settled within 0.5% by 29.96 us.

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

Every figure below is from one `signoff sim signoff/crossings.toml BENCH --corner CROSSING` run of 2026-12-25 on the
netlist that CI signs off (R_filt of 28 units, the DAC on its own mirror, the zero at vgf). A first pass, with MF of
one unit, and a second, with the flat DAC on vgf, are described under the failing cases.

| Block and bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_low_r | ff_hot_high_r |
|---|---|---|---|---|---|---|
| core, tempco | box coefficient | 40 ppm/C | 10.28 | 26.20 | 13.71 | 15.32 |
| core, tempco | VG droop in an open phase | 2 mV | -0.87 | -0.90 | -0.88 | -0.75 |
| mirror, psrr | rejection at 1 kHz | 45 dB | 77.5 | 48.6 | 63.0 | 78.2 |
| vi, vi_loop | phase margin | 50 deg | 68.6 | 76.8 | 72.6 | 73.6 |
| ota, loop | phase margin | 50 deg | 60.3 | 59.1 | 53.6 | 65.1 |
| dac, trim | reach at codes 0 and 31 | 8 mV | 9.17 | 9.55 | 9.82 | 9.10 |
| latch, comparator | offset at the OTA input | 250 uV | -35.4 | -35.2 | -27.7 | -58.6 |
| startup, startup (10 us ramp) | settling | 40 us | 36.04 | 36.04 | 36.04 | 36.04 |
| startup, startup | VREF once ready | 1.10 to 1.30 V | 1.1590 | 1.1615 | 1.1600 | 1.1492 |
| startup, startup | peak of VREF_core above its final value | 50 mV | 20.5 | -168 | 14.8 | -5.7 |
| startup, startup | VREF_core from its final value at the search's start | 1 mV | 0.04 | **-168** | **2.28** | **-5.71** |
| filter and buffer, noise | noise at 10 kHz | 250 nV/rtHz | 39.2 | 57.0 | 43.9 | 50.3 |
| buffer, buffer_loop | phase margin, C_out alone | 60 deg | 79.4 | 70.5 | 76.3 | 73.7 |
| buffer, buffer_loop | phase margin, 50 pF more | 60 deg | 86.9 | 83.4 | 85.9 | 85.1 |

Once M3 was drawn 0.6% narrower (bd03dac, doc/notes/box-tc-stretch.md), the core's and the mirror's benches were
run again at the four crossings (`signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0` on 49c2be3).
The other blocks' benches were not run again.

| Block and bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_low_r | ff_hot_high_r |
|---|---|---|---|---|---|---|
| core, tempco | box coefficient | 40 ppm/C | 9.97 | 12.16 | 11.84 | 8.93 |
| core, tempco | VG droop in an open phase | 2 mV | -0.83 | 1.03 | -0.86 | -0.73 |
| mirror, psrr | rejection at 1 kHz | 45 dB | 77.5 | 48.9 | 63.2 | 78.3 |

The supply current at ff_hot_lv is 93.9 uA once ready (startup bench). The specification states the supply current
at typical alone, so no limit applies there.

## Failing cases

**ss_cold_low_r, the V-I loop (mended).** In the first pass, with MF of one unit, low resistors at ss, -40 C and
1.62 V raised IF beyond what MF could pass. VGF sat at 63 mV at code 16, the NMOS mirror that pulls it down had no
VDS left, and f stood 45 to 57 mV below VREF_core, so the trim bench gave no reach and the rejection at 1 kHz was
30.6 dB. MF is now two units, with M4 and the DAC scaled alike, which gives 12.28 mV of reach and 62.0 dB there.

**ff_hot_lv, the rejection (mended).** At ff, 85 C and 1.62 V with low resistors the rejection at 1 kHz was 44.3 dB
against 45. M3 works there at 0.47 V of VSD against 0.98 V for M1 and M2, and the core loop cannot cancel the
difference of their output conductances. R_filt is now twice as long, which gives 48.6 dB
(doc/notes/rejection-fast-low-supply.md).

**ff_hot_high_r, the start-up (mended).** At ff, 85 C and 1.98 V with high resistors the search chose code 16,
and VREF was 1.1465 V when ready rose against a final 1.1498 V, so it entered its 0.5% band only at 59.22 us,
against 40. The last code was applied only 16 cycles before the filter's bypass opened, so the filter kept a
VREF_core that had not settled and then crept toward it through R_filt (doc/notes/resettle-filter-capture.md). The
logic now waits 32 cycles, and the same crossing settles at 36.04 us (VREF 1.1493 V at ready).

**ff_hot_high_r, a false point in the tempco sweep (mended in the bench).** With the DAC on its own mirror the
first run gave 171.6 ppm/C, from one point at -30 C with VREF 23 mV under its neighbours and the middle of R_filt
18 mV from VREF. The sweep now refuses a point whose gap between VREF and the filter's middle strays more than 2 mV
from the held point's own and solves it again 0.01 K away, which gives 15.32 ppm/C.

**ss_cold_hv, the buffer's loop bench (mended in the bench).** With the DAC on its own mirror every ngspice method
failed at the operating point from the partial node set, the transient fallback included. The bench now starts from
every node of the held point at code 16, as the V-I loop's bench does.

**Every crossing but one, the start-up's settling.** VREF_core is 2.3 to 168 mV from its value where the search
begins, as at ss_cold (the project row startup_settled, doc/notes/startup-ota-wake.md), and within 0.04 mV only at
ss_cold_hv. At ff_hot_lv it was still 168 mV low, yet the search chose code 15, as at two other crossings, and VREF
settled within 0.5% by 29.95 us.

# V-I loop output near ground at ss_cold

MF is a pfet_01v8 of W/L 2/8 carrying IF (1.5 to 2.0 µA), and it needs 1.45 to 1.50 V of VSG at every corner. VGF therefore sits close to ground: 0.335 V at tt, 0.534 V at ff_hot and 0.120 V at ss_cold. The amplifier output is pulled down by an NMOS mirror (Mn4), which at ss_cold is left with 0.120 V of VDS against a VDS,sat of 0.099 V.

## What failed

At ss_cold the loop's DC gain falls from 47 dB (tt) to 32 dB, and f settles 14.6 mV below VREF_core (1.3 % low in IF) instead of 6 mV at tt. MF itself keeps 0.49 V of VSD against 0.32 V of VSD,sat there, so it stays saturated.

## Cause

The MF size is fixed because the trim DAC is sized against it, so the VSG it needs cannot be lowered inside this block. An output stage biased near vdd would not reach 0.12 V at all, and the NMOS mirror only just does.

## Fix

None yet in the first cut. The IF error is a nearly constant ratio, which the fit of m absorbs, so the error is accepted for now. A wider MF (with the DAC units scaled alike) would give back about 0.1 V at ss_cold.

| Corner | VGF (V) | VDS of Mn4 / VDS,sat (V) | f − VREF_core (mV) | Loop gain at DC (dB) |
|---|---|---|---|---|
| tt | 0.335 | 0.335 / 0.136 | −6.2 | 47.3 |
| ss_cold | 0.120 | 0.120 / 0.099 | −14.6 | 32.1 |
| ff_hot | 0.534 | 0.534 / 0.175 | −2.3 | 47.2 |

These figures come from operating points of the schematic with an ideal transconductor in place of the OTA, run on 2026-12-25.

## At the slow crossing with low resistors

At ss, -40 C and 1.62 V with low resistors (make crossings, on the netlist with the drawn core) the margin above is
gone. Low resistors raise IF, VGF falls to 63 mV at code 16, Mn4 has no VDS left, and f stands 52 mV below VREF_core
with the loop's DC gain at 9.8 dB. The trim bench refuses the point (its check is 50 mV), and the rejection at 1 kHz
falls to 30.6 dB, because the supply now reaches Q3's current through MF and M4. The case was on signoff/pending until the fix below.

## Fix: MF of two units

MF is now two units of 2/8, M4 eight, and each DAC unit a string of 12 rather than 24, so every ratio to MF stands.
VGF's capacitor grew from 22 to 31 um square (about 2 pF), because the doubled gate area and MF's larger gm had
cut the loop's phase margin to 47.8 deg at ss_cold. Runs with `signoff sim` on the extracted core:

| Run | Before | After |
|---|---|---|
| trim, ss_cold_low_r crossing | no value (f 52 mV low) | reach 12.28 mV |
| psrr, ss_cold_low_r crossing | 30.6 dB | 62.0 dB |
| vi_loop, ss_cold_low_r crossing, DC gain | 9.8 dB | 24.1 dB |
| vi_loop, tt / ss_cold / ff_hot | 64.2 / 62.2 / 69.6 deg | 59.8 / 55.3 / 64.2 deg |
| trim, tt / ss_cold / ff_hot | 9.68 / 10.73 / 9.95 mV | 11.35 / 12.54 / 11.19 mV |

The step came out about 17% larger than before, although every ratio of W/L is the same; VGF now sits higher, and
why a string of 12 there passes more than half of what a string of 24 did was not looked into. The reach gains from
it, and the search's residue grows with it.

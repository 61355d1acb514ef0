# Injector drive at ss_cold and ff_hot

This note is about the first cut's injector. The sense has since changed twice (the notes on the start-up trip and
on the start-up sense at cold), and the injector is now an NMOS of 1/1 whose gate a NOR drives.

The injector is an NMOS (Mi) on VG whose gate is fed from vdd through an arm switch, one LVT diode and a PMOS sense device on VREF_core. An NMOS on VREF_core and the pd disarm device ground the gate.

## What failed

A stack of two pfet_01v8 diodes (W/L 0.42/10) from vdd was tried first as the gate supply. With vdd across it, it passed 27 pA at ss_cold, 1.2 nA at tt and 19 nA at ff_hot, so at 1.62 V and −40 °C the injector gate could not rise far enough to turn Mi on. With a single LVT diode and a sense PMOS of W/L 0.42/2, the gate still charged slowly at ss_cold, and the core settled 9.5 µs after pd fell. At ff_hot an injector of W/L 2/1 drew a 330 µA peak from vdd and took VREF_core to 1.78 V before the loop recovered.

## Cause

The pfet_01v8 threshold is near 1 V at ss and −40 °C, so every diode in the stack costs most of the 1.62 V supply. A classic stack that stays across vdd after start also sets the standing current, so the stack cannot simply be made stronger.

## Fix

One LVT diode in series with the sense PMOS, which cuts the current once VREF_core is up. The sense PMOS is W/L 1/0.5, and the injector is reduced to W/L 1/1.

| Corner | Settled within 0.5 % after pd falls (µs) | Peak VREF_core (V) | Leakage into VG once started | Current once started |
|---|---|---|---|---|
| tt | 3.7 | 1.41 | 0.03 pA | 61 pA |
| ss_cold | 6.37 | 1.21 | below 0.1 pA | below 0.1 pA |
| ff_hot | 2.77 | 1.73 | 1.6 pA | 23 nA |

The start-up figures are transients of the schematic from reset, with an ideal transconductor (100 µS, 10 µA limit) standing in for the OTA, run on 2026-12-25. The overshoot depends on how fast the real OTA recovers VG, so it must be checked again with the OTA.

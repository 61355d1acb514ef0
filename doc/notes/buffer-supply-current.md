# Supply current with the buffer in

## What failed

The start-up bench at tt (`--at ramp_us=10`, schematic) gave 70.52 uA against 70, with the buffer drawing
4.85 uA (two 0.54 uA bias branches and a 3.77 uA tail) and the switched-capacitor load's drivers on the IP's supply.

## Cause

Two of the buffer's bias branches ran at the tail diode's current, and the load's inverters took their switching
current from the IP's vdd.

## Fix

The bias branches run at 0.3 uA with the tail at 3.7 uA, so the buffer draws 4.3 uA, and the switched-capacitor load
has a supply of its own, as the ADC would. The same bench then gave 69.91 uA. The margin is 0.09 uA until the OTA
comes down from 27 uA.

## With the tail at 7.4 uA

The OTA's second stage has since come down to 6 uA, and the start-up bench at tt (`--at ramp_us=10`, schematic)
gave 62.81 uA with the 3.7 uA tail. Doubling the tail for the switched-capacitor load (see the note on VREF under
that load) brings the buffer to about 8 uA and the same bench to 66.59 uA against 70. The other rows of that run
are as before (code 15, VREF 1.1612 V, ready after 32.8 us), except the peak of VREF_core, which reads 581 mV
against 565 mV with the smaller buffer.

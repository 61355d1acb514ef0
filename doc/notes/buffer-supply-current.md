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

# False operating point of the buffer's bias resistor

## What failed

A version of the buffer biased its PMOS cascodes by its own current through four res_xhigh_po units (82 kOhm).
In a 12-seed mismatch run of its offset at tt (scratch deck, operating point), seed 11 gave an output of -0.46 V,
with the resistor's inner nodes between -96 and -288 V. A transient of the same seed from a supply ramp settled at
+0.44 mV of offset.

## Cause

The body of res_xhigh_po has a voltage coefficient that makes its resistance grow with the voltage across it, so
the operating point accepts a solution in which the units carry their current at hundreds of volts.

## Fix

The cascode gate now comes from a dense lvt diode fed from the tail's bias, and the buffer holds no resistor.
The same 12 seeds then gave a sigma of 0.43 mV with no false point.

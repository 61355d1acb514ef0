# OTA current with the buffer in

With the output buffer added, the startup bench at tt gave 71.37 uA against the 70 uA row. The OTA's
second stage drew 13.5 uA of its 27 uA. It now runs at 6 uA: four 12/2 fingers instead of nine, so it
keeps the load's density of 8 um/uA and adds no systematic offset, twelve sinks instead of 27, and four
source-limit devices instead of eight.

Its lower gm took the core loop's phase margin from 67.0 to 51.95 deg at tt (loop bench, 54.7 at ss_cold
and 57.3 at ff_hot), with the output pole on VG closer to the 0.77 MHz crossover. The Miller nulling
resistor is now one res_xhigh_po unit (20.6 kOhm) instead of two in parallel. Being well above 1/gm2, it
puts a left-half-plane zero near the output pole, and the margin came back to 59.4, 62.6 and 62.7 deg at
tt, ss_cold and ff_hot, with the rejection at 1 kHz unchanged (72.9, 55.8 and 76.6 dB).

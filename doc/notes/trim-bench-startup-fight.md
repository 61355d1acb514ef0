# Trim bench on the whole analog part: code 31 meets the start-up injector

The trim bench first held codes 0, 16 and 31 on the whole analog part with no offset at the OTA. At code 31 the loop
then moves VREF_core down by G times the 9 mV reach, to about 1.0 V, which is where the start-up sense trips at the
cold end. The injector turned half on and pulled VG, so the OTA output and VG no longer agreed (trim bench, tt, code 31:
VREF_core 0.920 V at 27 C with the flat-unit DAC, and 1.002 V at -40 C with the gm-tracking DAC, injector gate at
0.91 V and oout 3 mV above VG). Such a point measures the start-up circuit, not the DAC.

A die that chose code 31 has an offset of about -9 mV, so its VREF sits near the trimmed value. The bench now does the
same: it forces, at the OTA's + input, the offset that each code cancels at the nominal step (16 - code) x 0.6 mV, and
the input-referred shift is V(B) - V(A) plus that offset, against code 16. VREF_core then stays within a few mV of
1.15 V at codes 0 and 31, and the loop settles with oout within 1 nV of VG (trim bench, tt).

Because the offset has to be forced inside the OTA, the bench is a command (scripts/trim.py) that edits the sign-off
netlist in the same way as the calibration benches, and runs all nine operating points in one ngspice run.

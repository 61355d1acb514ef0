# Comparator offset measurement

## What failed

The first comparator bench ramped a current into dacp through the balance point and took the first strobe at which cmp rose. The result moved with the ramp rate (57 uV at 10 nA over 10 us, 188 uV at 60 nA over 10 us, tt), and a down ramp tripped more than 5 us late.

## Cause

In search the OTA runs open loop with its Miller capacitor removed. Its first-stage node has a time constant near 2.5 us, so it lags a ramp, and once its output has reached a rail it recovers more slowly still. The ramp measured the OTA's response, not the comparator's decision.

## Fix

The bench bisects the injected current around the balance point in seven trials. Each trial holds the current, starts with oout servoed near VG until 0.45 us, enters search at 0.5 us and reads cmp after 2 us of settling, as a search bit does. Results (signoff sim of the comparator bench, run 2026-12-25): -11.4 uV at tt, 6.9 uV at ss_cold and -62.7 uV at ff_hot.

## What stands

In 30 mismatch samples at tt, 26 gave a value, with a mean of -48 uV and a sigma of 66 uV (mean minus 3 sigma near -250 uV). Of the other 4, 2 transients stopped on a time step too small near t = 0 and 2 ended at the edge of the 20 nA bisection window (about 290 uV). The window and the start of the transient need another look before the mismatch row can be judged.

The latch alone, clocked with both inputs near 0.52 V at tt, decided correctly at 100 mV and at 3 mV of difference but wrongly at 10 mV, so its resolution at this common mode is poor. Referred through the open-loop gain of about 15000 that is a few microvolts. Giving the set and reset gates equal input devices made the bench result worse (the trip left the window at tt), so that change was not kept.

## Search trials on the whole analog part

The bench above put a behavioural servo and an ideal PTAT source in place of the core and the mirror, and with the
gm-tracking DAC none of its 30 mismatch samples found a trip inside the window. It is now a command bench
(scripts/comparator.py) that runs the trial the logic runs, on the whole analog part with the switch inputs driven
by voltage sources:

1. The loop settles in closed loop at code 16 (an operating point, then 100 ns of transient).
2. cal and srch rise together, which holds the OTA output off VG, shorts the pair's inputs and opens the Miller
   capacitor. The latch is strobed 800 ns later and cmp is read at the end of the run.
3. A source between the pair's + gates and the node the input short drives, in the bench's copy of the netlist,
   forces an offset. The loop cancels it in the closed phase, so the pair sees -(V(B) - V(A)) of the closed phase at
   the short. That difference is measured in every trial and is the trial's input.
4. The input is bisected over +-500 uV about the balance in seven halvings after the two ends, nine transients in
   one ngspice run.

A trip outside the window, a latch that ends neither high nor low, and a balance point that is not the settled loop
(VREF_core outside 1.05 to 1.30 V, or oout more than 1 mV from VG) all fail the run. Gear integration, more
iterations a time point and a full node set are the only convergence aids, and none changes the circuit. The node set
comes from an operating point of the closed loop at the code, solved first in a run of its own. With the trim bench's
partial node set, 3 of 5 mismatch samples stopped on an overflow in the kit's resistor model during a trial's operating
point, and one trial began with V(B) - V(A) at 2.7 V (comparator bench, tt, 5 samples).

| Run (comparator bench, schematic) | offset_uv |
|---|---|
| tt | -27.35 |
| ss_cold (partial node set) | -27.3 |
| ff_hot (partial node set) | -35.2 |
| tt, 5 mismatch samples | -30.35 to -23.95, sigma 2.81 |
| tt, 30 mismatch samples | -35.15 to -19.65, sigma 3.92; mean less and plus 3 sigma -39.2 and -15.7 |

Every one of the 30 samples gave a value. The run took 1792 s on two ngspice processes, nominal point included.
The mean of about -27 uV is common to every sample, nominal point included. Its source was not traced.

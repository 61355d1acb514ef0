# False operating points inside R_filt

Held-code sweeps failed now and then on one temperature, with VREF at -1.1 V or 2.4 V while VREF_core was
right. Printing the filter's nodes at such a point (tt, code 15, R3 units shortened by 1/1.15, -25 C) gave
-484 V, -3393 V and -6303 V at the first, seventh and thirteenth taps of R_filt. The body of res_xhigh_po has
a voltage coefficient that makes its resistance fall to zero near 7 V per micrometre of length and go negative
beyond, and R_filt ends on vref, which has no DC path but the filter. Newton's method wanders there and takes
the point as converged, because its tolerance is relative to kilovolts.

At that temperature every ngspice method we tried lands on the same point: the partial node set, a node set of
every node from the corner's solution, dynamic and true gmin stepping, gmin of 1e-11, rshunt of 1e12 and 1e15,
reltol from 1e-3 to 1e-7, itl1 of 1000, and a .dc continuation in 1 K steps from 27 C. At -24.99 C the true
point is found directly.

The held-code runs now start each temperature from every node of the corner's solution, check VREF and the
middle of R_filt, and solve a false point again 0.01 K higher, then 0.01 K lower. VREF moves a few microvolts
a kelvin, so the nudge moves a point by well under 0.1 uV. The tempco bench prints how many points were
nudged, and a point that is still false fails the run.

A run of all 30 mismatch samples at tt then stopped on two samples (14 and 18) with an ngspice error, a number
out of range (1e155 and 1e279) in the body expression of res_xhigh_po, on the same kind of false point. Such
an overflow is now handled like a false point: the operating point is solved again 0.01 K away, and a sweep
that overflowed is solved one temperature at a time. Sample 14's point at code 16 then gives 1.0891 V.
Any other ngspice error still fails the run.

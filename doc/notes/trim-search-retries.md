# A false point in the trim bench and an overflow in a search

The first CI run after the half unit went into the DAC (`bash .ci/run` on a clean clone of 9f8d606, extracted core)
failed on two benches, though neither figure was a miss of the circuit.

## Trim bench at ss_cold

The trim and trim_step benches stopped with "VREF_core is 3.007 V with code 31". Both solve every held code in one
ngspice run from code 16's nodes, with alterparam and reset between the codes. At ss_cold Newton went from those
nodes straight to a false point inside res_xhigh_po at code 31 (VREF_core 3.007 V, V(B) - V(A) -5.8 V), and
converged there without any fallback, so only the bench's own check caught it. The held codes of the other benches
have met the same kind of point since the first landing and solve it again 0.01 K away. The trim bench had no such
retry. The two added DAC strings change the kit's mismatch and the node set just enough to land on it now.

A point that fails the check is now solved again on its own, 0.01 K away on either side, from the same nodes, and
the check still applies to what comes back. `signoff sim signoff/asstrim.toml trim --corner ss_cold` (d66c0de)
gives a range of 9.051 mV, and trim_step at ss_cold 1.64% of drift, both from the retried point at code 31.

## Mismatch sample 29

The search transient of sample 29 at tt stopped on "2.20811e+165, 2 out of range for ^" in the body of a core
resistor. The message comes from the initial operating point at zero supply, where Newton wandered inside
res_xhigh_po; dynamic gmin stepping then found the point and the transient ran to its end, but a run that printed
an error is never taken. The search now runs again 0.01 K away after such an overflow, as the held points do.
Sample 29's deck, run by hand at 27.01 C, went through without the error and chose code 17.

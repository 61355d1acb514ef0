# Decks that set their own supply

Six plain decks (psrr, loop, comparator, trim, powerdown and sc_load_error) began with `.param vdd=1.8`, a
default for running them by hand. The sign-off command puts the corner's `.param vdd` at the head of the run
and keeps the deck's own line after it, and ngspice takes the last definition. An operating point printed
from the psrr run of ss_cold gave v(vdd) = 1.800 V, so every ss_cold and ff_hot figure of those decks, since
the first landing, was taken at 1.8 V with the corner's process and temperature. The startup deck's own
line was already dropped by its command bench.

The decks now set only their own parameters and take vdd from the corner. At 1.62 V and -40 C the psrr
bench gives 55.8 dB and the loop bench 54.7 deg with the OTA's second stage at 6 uA (run of the same day).

# Buffer gain and the lvt loads' headroom

## What failed

The first cut of the buffer (loads 80/2 and cascodes 10/1, both lvt, self-biased through a 82 kOhm res_xhigh_po)
gave 54.6 dB of open-loop gain at tt, 61.5 dB at ss_cold and 49.4 dB at ff_hot, against 70 dB at every corner.

## Cause

The loads had 0.08 V of VSD at tt and 0.064 V at ff_hot, so their gds was a quarter of their gm. A sweep of a lone
pfet_01v8_lvt at 0.45 uA showed that these devices need 0.2 V or more of VSD before gm/gds passes 40 (20/2 at
ff_hot: 6 at 0.1 V, 20 at 0.15 V, 41 at 0.2 V, 80 at 0.3 V). At ff_hot the diode side of the mirror has only the
loads' VSG (0.29 V) for the load and its cascode together, while at ss_cold the output side has only 0.35 to
0.47 V, so no fixed split suits both ends.

## Fix

The loads and cascodes are 80/4, the cascode wells sit on their sources, and the cascode gate comes from a dense
lvt diode whose VSG exceeds the loads' by a drop that grows with temperature. The loads keep 0.2 to 0.24 V. At
ff_hot the diode-side cascode runs in triode, which only moves the mirror by a fraction of a millivolt at the input.
The NMOS cascodes are 40/4 and their gate follows the common source through a dense diode.

Open-loop gain with the bias from a stand-in 34/8 diode at a PTAT 8 uA (scratch decks, schematic):

| Corner | Input | Gain | Offset |
|---|---|---|---|
| tt | 1.15 V | 80.4 dB | 0.02 mV |
| ff_hot | 1.20 V | 80.7 dB | 0.41 mV |
| ss_cold | 1.20 V | 76.6 dB | -0.02 mV |
| ss_cold | 1.27 V | 71.4 dB | -0.04 mV |

Inside the IP, the buffer loop bench gives a loop gain at DC of 82.9 dB at tt, 79.7 dB at ss_cold and 84.1 dB at
ff_hot.

# Q1 moved onto the centroid of Q2

## Why

In the array as first drawn, the eight Q2 units had their centroid on the middle unit of the middle row, where
Q_out sat, and Q1 stood one pitch (6.44 um) to its left. A linear gradient of junction voltage across the array,
thermal or in the saturation current, then put one pitch of that gradient into Delta-VBE, and the core multiplies
Delta-VBE by R2/R1 into VREF.

To first order, with V(A) = V(B) held by the loop,

    VREF_core = VBE(Q_out) + (R2/R1) Delta-VBE - (R2/R3) (VBE(Q3) - VBE(Q1))

so Q1's junction enters VREF_core with a weight of R2/R1 + R2/R3, about 7.5 + 4.2 = 11.7, and Q_out's with a
weight of 1. For example, a gradient of 1 uV/um along the row gave about 75 uV on VREF_core through Q1 one pitch
off. With Q1 on the centroid and Q_out one pitch off instead, the same gradient gives about 6 uV through Q_out.
Q3 did not move, so its share is the same before and after, and Q1, Q_out and Q3 all sit on the row of the
centroid, so a gradient across the rows enters neither arrangement. These weights come from the equation above,
not from a simulation, because our benches hold no gradient.

## What changed

The middle row is now `D D QO Q1 Q3 D D`. Q1's met1 exit turns left from the centre pad into the channel 2.48 um
left of the centre and comes down to the a track. Q_out's exit takes the channel 9.92 um left of the centre,
which Q1 used before, and comes down to the eout track. Q3's exit, the Q2 straps, drops and vias, the vss taps,
the dummy ring, the pitch, the resistor row and the size are as they were. The array comment in circuits/core.sp
shows the new order. The planted fault core_q2_dummy carried the old middle row as context, so that line of its
patch was refreshed. It still turns the same Q2 unit into a dummy.

## Results

The layout before is commit e7cd87a and after is 6d01b47. Every figure is on the extracted core, with the other
blocks as schematics.

| Figure | Before | After |
|---|---|---|
| DRC, KLayout deck and Magic | no violation | no violation |
| LVS | 121 devices and 6 ports match | 121 devices and 6 ports match |
| Planted fault core_q2_dummy | caught by LVS (Q2 count 8 against 7) | caught by LVS (Q2 count 8 against 7) |
| Wiring capacitance | 458.2 fF | 458.2 fF |
| Load of a, eout | 46.6, 37.5 fF | 46.4, 37.7 fF |
| core_vrefc, tt, ss_cold, ff_hot | 1.15446, 1.15229, 1.15474 V | 1.15446, 1.15229, 1.15474 V |
| tempco, tt: box coefficient, bow, VREF, code | 13.238 ppm/C, 1.037 mV, 1.1607 V, 15 | 13.238 ppm/C, 1.038 mV, 1.1607 V, 15 |
| psrr, tt: rejection at 1 kHz | 75.29 dB | 75.29 dB |
| tempco, ss_cold: box coefficient, bow, code | 8.97 ppm/C (CI) | 8.968 ppm/C, 1.23 mV, 15 |
| tempco, ff_hot: box coefficient, bow, code | 21.635 ppm/C, 1.476 mV, 16 | 28.025 ppm/C, 1.005 mV, 16 |

The runs:

| Run | Command |
|---|---|
| core, before | `signoff run signoff/core.toml -j 2 --out build/runs/core_before` |
| core, after | `signoff run signoff/core.toml -j 2 --out build/runs/core` |
| tempco and psrr, tt | `signoff sim signoff/asstrim.toml tempco --corner tt -j 2 --out build/runs/tempco_tt` (and psrr, psrr_tt), before into tempco_tt_before and psrr_tt_before |
| tempco, ss_cold and ff_hot | `signoff sim signoff/asstrim.toml tempco --corner ss_cold -j 2 --out build/runs/tempco_ss_cold` (and ff_hot, tempco_ff_hot), before at ff_hot into tempco_ff_hot_before |

The ss_cold figure before is the one of the CI run on 1f79410, whose layout is that of e7cd87a. The before runs
at tt and ff_hot give the CI run's figures to the last digit printed.

The move changes nothing that our simulations can see through the junctions, and the wiring loads moved by
fractions of a femtofarad. At tt the sweep solved one point (-35 C) again 0.01 K away, which is the bench's
normal handling of a false point, and the bow moved by 1 uV. At ff_hot the box coefficient rose from 21.6 to
28.0 ppm/C, but that change comes from the bench, not from the layout: the sweep before had accepted points up to
0.9 mV low. The note on low points in the tempco sweep at ff_hot gives the details.

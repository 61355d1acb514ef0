# nfet_01v8 of W/L 0.42/20 has no operating point at ss_cold

An operating point of one nfet_01v8 of W/L 0.42/20 with its gate at 1.62 V and its drain at 0, 0.05 or 0.3 V fails
at ss_cold (-40 C) with "timestep too small", while the same device at a drain of 1.0 V, and L = 16, 12, 10 or 8 at
every drain voltage, solve normally. It was met as a failed operating point of the start-up block alone, whose
sink device had that size, so the block keeps its narrow NMOS at L = 8. The OTA's nfet_01v8 of 4/20 and the
start-up's pfet_01v8 of 0.42/20 solve in every ss_cold run so far. pfet_01v8 of W = 0.42 is not accepted at L = 50
or more at any corner ("could not find a valid modelname").

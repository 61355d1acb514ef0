# nfet_01v8 of W/L 0.42/20 has no operating point at ss_cold

An operating point of one nfet_01v8 of W/L 0.42/20 with its gate at 1.62 V and its drain at 0, 0.05 or 0.3 V fails
at ss_cold (-40 C) with "timestep too small", while the same device at a drain of 1.0 V, and L = 16, 12, 10 or 8 at
every drain voltage, solve normally. It was met as a failed operating point of the start-up block alone, whose
sink device had that size. The block uses L = 8 and L = 16 for its narrow NMOS instead. pfet_01v8 of W = 0.42 is
not affected at L = 20, and neither is nfet_01v8 of W = 4 and L = 20, which the OTA uses. Neither device type
accepts L above 20 in this kit.

# Calibration logic: testbench and flow

asstrim_ctrl is checked in two places. An Icarus testbench runs the search against a model of the OTA, the latch and VREF, and the stock OpenROAD flow takes the same RTL to a routed block on sky130_fd_sc_hd. Both are command benches of the sign-off (logic and flow), and each prints the figures that the specification's logic rows judge.

## Testbench

The testbench (tb/asstrim_ctrl_tb.sv, `make logic-bench`) wraps the logic in a small model of the analog side. The latch decides on the sign of offset − (code − half/2)·step + noise, where the offset is the balance point times the 0.6 mV step and the noise is a seeded normal draw of 24 µV sigma, clipped at four sigma. VREF follows the applied code through a first-order lag of 3 µs, the time constant seen on VREF_core in the whole-circuit start-up, and moves by G = 15.3 times the OTA's residual offset. It is discharged while pd is high.

Every cycle the outputs are compared with the planned sequence, and the code is compared with the one that the latch's recorded decisions call for. At the end of each run the testbench checks that ready rose on its planned edge, that each trial was decided at the right code, and that VREF was within 0.5% of its final value when ready rose. A balance point more than 0.16 code (the clipped noise) from a rounding threshold must end on its nearest code. Closer to a threshold, either neighbour passes.

| Cases | Runs |
|---|---|
| balance points a quarter code from the middle of each step, from −1.75 to 32.75 | 70 |
| balance points 0.01 code above each rounding threshold, 0.51 to 30.51 | 31 |
| seeded balance points from −1.5 to 32.5 | 48 |
| clock started with the pins released, and en or rst_n low for 50, 150 and 1000 ns with the clock stopped in ready | 7 |
| en low for 150 ns in ready with the clock running, the balance moved from 9.25 to 22.75 meanwhile | 2 |
| en or rst_n low for 50, 150 and 1000 ns at ten places in the sequence, four offsets each | 240 |

Throughout, every output is sampled every 10 ns and any X or Z counts as a failure, and a second instance held in reset from time 0 without a clock must show its reset outputs. A run that cannot finish stops at 200 ms of simulated time with a fatal error, so the bench exits non-zero and prints no figure.

The bench prints `cases = 398` and `failures = 0` (`signoff sim signoff/asstrim.toml logic --out build/runs/logic` on commit f43bee8). The worst VREF error when ready rose was 0.178%, at a balance of −1.75, where the last trial moves the code from 1 to 0. Of the 46 balance points within the noise of a threshold, 26 ended on the upper code.

Note that reading the decision synchroniser one stage early (cmp_sync[0] in place of cmp_sync[1]) leaves this bench passing. The latch lands 20 ns after its strobe, a whole cycle before the apply phase reads it, so both stages hold the same value there. That slip is a metastability hazard, which an RTL simulation cannot show.

## Flow

flow/run.sh runs the flow from $FLOW_HOME with the design configuration in flow/, in build/flow, on two threads. Synthesis reads the RTL through slang and maps on the typical Liberty. Placement, the clock tree, repair and routing then work at two corners.

| Setting | Value |
|---|---|
| clock | clk, 200 ns (5 MHz), 0.25 ns setup and 0.05 ns hold uncertainty |
| corners | slow: ss_100C_1v60, fast: ff_n40C_1v95 |
| derate | 0.95 early, 1.05 late, set in flow/asstrim_ctrl.sdc |
| port delays | 0 to 40 ns on every input and output, from the mean clock arrival |
| ports | driven by inv_2, outputs loaded with 10 fF |
| die, core | 60 × 60 µm, 5 to 55 µm, placement density 0.75 |
| repair | hold margin 0.1 ns, after the tree, with the SDC read again |

rst_n, en and cmp are asynchronous to clk and each enters through a two-flop synchroniser. They still get the port budgets, so that the flow bounds their paths and repairs hold on them.

scripts/flow_figures.py reads the worst setup and hold slack over both corners from 6_report.json and the routing violations from 5_2_route.json. It fails when the last count in the route log disagrees, when 5_route_drc.rpt is missing or lists violations that the router did not count, or when a report or a value is missing.

| Figure | Value |
|---|---|
| setup_slack_ns | 116.65 |
| hold_slack_ns | 0.147 |
| route_violations | 0 |
| cells after synthesis | 126, of which 35 flip-flops |
| cells placed, without fill | 179 |

These come from `signoff sim signoff/asstrim.toml flow --out build/runs/flow` on commit f43bee8, which took 69 s. The worst hold path is the removal of decided[0] behind the reset synchroniser at the fast corner, and the worst setup path runs from rst_n to half through pd at the slow corner.

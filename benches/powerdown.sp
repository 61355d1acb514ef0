asstrim supply current with en low, the calibration logic co-simulated
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/asstrim.sp


* Supply ramp and reset release as in the start-up bench; a supply that stands at vdd from time 0
* stalled the co-simulation before its first step.
vsupply vsrc 0 pwl(0 0 1u 0 11u {vdd})
rsupply vsrc vdd 1
vreset rstsrc 0 pwl(0 0 11u 0 11.01u {vdd})
rreset rstsrc rst_n 200
ren en 0 10k

vclock clksrc 0 pulse(0 {vdd} 37n 2n 2n 98n 200n)
rclock clksrc clk 200

xip vdd 0 clk en rst_n vref ready trim0 trim1 trim2 trim3 trim4 asstrim
xadc 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xready_load ready 0 0 vdd vdd ready_in sky130_fd_sc_hd__inv_1

.tran 10n 30u

.control
run
meas tran idd_off avg i(vsupply) from=20u to=30u
let idd_off_ua = -idd_off * 1e6
print idd_off_ua
.endc
.end

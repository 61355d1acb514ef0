asstrim whole-circuit start-up with the calibration logic co-simulated
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/asstrim.sp

.param vdd=1.8 ramp_us=10

* supply ramp from 1 us, reset released at its end
vsupply vsrc 0 pwl(0 0 1u 0 {1u+ramp_us*1u} {vdd})
rsupply vsrc vdd 1
vreset rstsrc 0 pwl(0 0 {1u+ramp_us*1u} 0 {1u+ramp_us*1u+10n} {vdd})
rreset rstsrc rst_n 200
ren vdd en 10k

* 5 MHz calibration clock from reset release, on the same edges as a clock that ran through the ramp: scripts/startup.py
* feeds it to the logic as a digital source rising 38 ns after reset release, because an analog clock's edges are
* breakpoints that took two thirds of the time points. Nothing else in the IP reads clk, which is tied down here.
rclock clk 0 1meg

xip vdd 0 clk en rst_n vref ready trim0 trim1 trim2 trim3 trim4 asstrim

* loads: the ADC's switched-capacitor reference input, and logic inputs on ready and trim
.include sc_load.sp
* The ADC is held in the same system reset, so its sampling clock starts as rst_n is released.
xadc vref 0 sc_load start={1u+ramp_us*1u}
xready_load ready 0 0 vdd vdd ready_in sky130_fd_sc_hd__inv_1
xtrim0_load trim0 0 0 vdd vdd trim0_in sky130_fd_sc_hd__inv_1
xtrim1_load trim1 0 0 vdd vdd trim1_in sky130_fd_sc_hd__inv_1
xtrim2_load trim2 0 0 vdd vdd trim2_in sky130_fd_sc_hd__inv_1
xtrim3_load trim3 0 0 vdd vdd trim3_in sky130_fd_sc_hd__inv_1
xtrim4_load trim4 0 0 vdd vdd trim4_in sky130_fd_sc_hd__inv_1

* KLU runs this transient a fifth to a third faster than the default Sparse 1.3. The noise bench keeps Sparse,
* because KLU breaks .noise.
.option klu
* Largest step 30 ns, as in the search (scripts/calibration.py)
.tran 10n {61u+ramp_us*1u} 0 30n

.control
save v(vref) v(xip.xanalog.vrefc) v(ready) v(xip.pd) i(vsupply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
run
wrdata startup.dat v(vref) v(xip.xanalog.vrefc) v(ready) v(xip.pd) i(vsupply) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
wrnodev startup_end.ic
.endc
.end

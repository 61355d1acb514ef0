* asstrim top level

.include core.sp
.include mirror.sp
.include vi.sp
.include ota.sp
.include dac.sp
.include latch.sp
.include startup.sp
.include filter.sp
.include buffer.sp
.include ctrl.sp

* Analog part. vgo is the OTA's side of VG and vg the mirror's side; the IP joins them, and the loop
* bench alone breaks them apart. Control inputs come from the logic and reach every switch through
* two kit inverters, so each switch sees a full-swing edge and its complement.
.subckt asstrim_analog vdd vss vref vgo vg cmp pd_in cal_in srch_in half_in lclk_in ready_in
+ t0_in t1_in t2_in t3_in t4_in ready trim0 trim1 trim2 trim3 trim4

* switch drivers
xpd1 pd_in vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
xpd2 pd_b vss vss vdd vdd pd sky130_fd_sc_hd__inv_1
xcal1 cal_in vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1
xcal2 cal_b vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xsrch1 srch_in vss vss vdd vdd srch_b sky130_fd_sc_hd__inv_1
xsrch2 srch_b vss vss vdd vdd srch sky130_fd_sc_hd__inv_1
xhalf1 half_in vss vss vdd vdd half_b sky130_fd_sc_hd__inv_1
xhalf2 half_b vss vss vdd vdd half sky130_fd_sc_hd__inv_1
xlclk1 lclk_in vss vss vdd vdd lclk_b sky130_fd_sc_hd__inv_1
xlclk2 lclk_b vss vss vdd vdd lclk sky130_fd_sc_hd__inv_2
xbyp1 ready_in vss vss vdd vdd byp sky130_fd_sc_hd__inv_1
xbyp2 byp vss vss vdd vdd byp_b sky130_fd_sc_hd__inv_1
xt01 t0_in vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_1
xt02 t0_b vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xt11 t1_in vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_1
xt12 t1_b vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xt21 t2_in vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_1
xt22 t2_b vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt31 t3_in vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_1
xt32 t3_b vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xt41 t4_in vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_1
xt42 t4_b vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1

* output drivers
xready byp vss vss vdd vdd ready sky130_fd_sc_hd__inv_1
xtrim0 t0_b vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xtrim1 t1_b vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xtrim2 t2_b vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xtrim3 t3_b vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xtrim4 t4_b vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1

* reference path
xcore a b vrefc y f vss core
xmirror vdd vg vgf a b vrefc y pd_b mirror
xvi vdd vss vrefc f vgf vg pd_b vi
xstartup vdd vss vg vrefc b pd pd_b startup
xfilter vrefc vfilt byp byp_b pd vss filter
xbuffer vdd vss vfilt vref vref vg pd buffer

* amplifier and trim
xota vdd vss b a vgo vg oout vgs dacp dacn cal cal_b srch srch_b ota
xdac vdd vss vgf t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b half half_b dacp dacn dac
xlatch vdd vss oout vgs lclk pd cmp latch

* Wire loads between blocks, estimated until the blocks are placed
* About 0.05 fF per um of met2 over field, on a floorplan with the core and mirror side by side, the OTA
* and DAC above them and the filter capacitors along one edge. Wires inside a block are left to the block.
cw_a a vss 7.5f
cw_b b vss 7.5f
cw_y y vss 5f
cw_f f vss 5f
cw_vrefc vrefc vss 15f
cw_vfilt vfilt vss 2.5f
cw_vg vg vss 15f
cw_vgf vgf vss 10f
cw_dacp dacp vss 5f
cw_dacn dacn vss 5f
cw_oout oout vss 2.5f
cw_vgs vgs vss 2.5f
cw_cmp cmp vss 5f
cw_pd pd vss 10f
cw_pd_b pd_b vss 10f
cw_cal cal vss 5f
cw_cal_b cal_b vss 5f
cw_srch srch vss 5f
cw_srch_b srch_b vss 5f
cw_half half vss 5f
cw_half_b half_b vss 5f
cw_lclk lclk vss 2.5f
cw_byp byp vss 2.5f
cw_byp_b byp_b vss 2.5f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t0_b t0_b vss 5f
cw_t1_b t1_b vss 5f
cw_t2_b t2_b vss 5f
cw_t3_b t3_b vss 5f
cw_t4_b t4_b vss 5f
.ends asstrim_analog

* The IP: analog part and calibration logic
.subckt asstrim vdd vss clk en rst_n vref ready trim0 trim1 trim2 trim3 trim4
xctrl vdd vss clk en rst_n cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ctrl
xanalog vdd vss vref vg vg cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ready trim0 trim1 trim2 trim3 trim4 asstrim_analog
.ends asstrim

* ctrl: asstrim_ctrl co-simulated by d_cosim under Icarus

* Thresholds and output levels follow the vdd parameter, not the vdd pin.
.subckt ctrl vdd vss clk en rst_n cmp pd cal srch half lclk ready t0 t1 t2 t3 t4

* Input slicers
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(cmp vss)]
+ [clk_d rst_n_d en_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Logic
* d_cosim maps both vectors by position: the module's inputs in declaration
* order, then its outputs, with trim MSB first.
alogic [clk_d rst_n_d en_d cmp_d]
+ [pd_d cal_d srch_d half_d lclk_d ready_d t4_d t3_d t2_d t1_d t0_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/asstrim_ctrl.vvp"]

* Output drivers
aout [pd_d cal_d srch_d half_d lclk_d ready_d t4_d t3_d t2_d t1_d t0_d]
+ [%vd(pd vss) %vd(cal vss) %vd(srch vss) %vd(half vss) %vd(lclk vss) %vd(ready vss)
+ %vd(t4 vss) %vd(t3 vss) %vd(t2 vss) %vd(t1 vss) %vd(t0 vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

.ends ctrl

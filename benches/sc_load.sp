* Switched-capacitor reference input of the ADC, 50 fF sampled from vref each 1 us
.subckt sc_load vref vss start=0

* The ADC's own supply, so its drivers stay out of the IP's supply current
vdrive vdd vss {vdd}

* Two non-overlapping phases from the ADC's clock generator, each through a driver's resistance.
* The cap is charged from vref for 750 ns and then discharged for 100 ns.
vcharge charge_src vss pulse(0 {vdd} {start+100n} 1n 1n 748n 1u)
rcharge charge_src charge_in 1k
vdischarge discharge_src vss pulse(0 {vdd} {start+875n} 1n 1n 98n 1u)
rdischarge discharge_src discharge_in 1k

* switch drivers
xcharge1 charge_in vss vss vdd vdd charge_b sky130_fd_sc_hd__inv_1
xcharge2 charge_b vss vss vdd vdd charge sky130_fd_sc_hd__inv_1
xdischarge1 discharge_in vss vss vdd vdd discharge_b sky130_fd_sc_hd__inv_1
xdischarge2 discharge_b vss vss vdd vdd discharge sky130_fd_sc_hd__inv_1

* charge switch and discharge switch
xmcn vref charge top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp vref charge_b top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn top discharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling cap, 4.8 x 4.8 um, about 50 fF
xcs top vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends sc_load

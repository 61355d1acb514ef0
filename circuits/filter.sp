* Output filter with start-up bypass
.subckt filter vrefc vfilt byp byp_b pd vss

* R_filt, 14 x res_xhigh_po w=0.35 l=100, about 10.3 MOhm
xrf1 vrefc rf1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf6 rf5 rf6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf7 rf6 rf7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf8 rf7 rf8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf9 rf8 rf9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf10 rf9 rf10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf11 rf10 rf11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf12 rf11 rf12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf13 rf12 rf13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf14 rf13 vfilt vss sky130_fd_pr__res_xhigh_po w=0.35 l=100

* Bypass, closed while byp is high
* Small devices, because their junctions leak into vfilt and 1 nA there costs 10 mV.
* The PMOS sits in its own well tied to vrefc, since the block has no vdd.
xmbn vrefc byp vfilt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp vrefc byp_b vfilt vrefc sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C_filt, three 70 x 70 um, 29.5 pF
xcf1 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcf2 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcf3 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Discharge of VREF_core in reset
xmdn vrefc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads: the R_filt string's hops are under 1 fF each beside the kit's own parasitic capacitance of every
* unit, and vfilt's short run to the buffer is well under the 30 pF of C_filt.

.ends filter

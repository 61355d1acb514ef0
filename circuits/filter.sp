* Output filter with start-up bypass
.subckt filter vrefc vfilt byp byp_b pd vss

* R_filt, 28 x res_xhigh_po w=0.35 l=100, about 20.6 MOhm
* Twice the first cut, so the pole sits near 0.26 kHz. M3 works at less VSD than M1 and M2, and the core
* loop cannot cancel the difference of their output conductances, so VREF_core alone gives only 40 dB at
* 1 kHz with ff devices, 85 C, 1.62 V and low resistors.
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
xrf14 rf13 rf14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf15 rf14 rf15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf16 rf15 rf16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf17 rf16 rf17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf18 rf17 rf18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf19 rf18 rf19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf20 rf19 rf20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf21 rf20 rf21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf22 rf21 rf22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf23 rf22 rf23 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf24 rf23 rf24 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf25 rf24 rf25 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf26 rf25 rf26 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf27 rf26 rf27 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
xrf28 rf27 vfilt vss sky130_fd_pr__res_xhigh_po w=0.35 l=100

* Bypass, closed while byp is high
* Small devices, because their junctions leak into vfilt and 1 nA there costs 20 mV.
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

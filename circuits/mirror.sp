* Core mirror, Q3 bias and enable pull-up
.subckt mirror vdd vg vgf a b vrefc y pd_b

* PTAT mirror, 8 uA each
* W/L 34/8 keeps VSD,sat near 0.2 V, so M3 stays saturated at 0.42 V (ss, 1.62 V, -40 C).
* 272 um^2 each aims at a current-ratio sigma near 0.3 % (area estimate, no mismatch run
* yet), and L=8 keeps the output conductance low for supply rejection.
xm1 a vg vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
xm2 b vg vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
* M3 0.6% narrower: the PTAT weight at VREF falls by the 0.6% that whole units of R2 cannot give, which puts the zero
* slope back at code 16 at tt once the flat trim step no longer lends its slope
xm3 vrefc vg vdd vdd sky130_fd_pr__pfet_01v8 w=33.8 l=8 nf=1 ad=9.802 as=9.802 pd=68.18 ps=68.18

* M4, eight units, four copies of MF, so Q3 carries 4 x IF (about 7 uA)
xm4a y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4c y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4d y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4e y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4f y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4g y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4h y vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pull-up, holds VG at vdd in reset
xmpu vg pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads: M1 to M4 sit in one row beside the core, so their drains reach the core's nets within a few
* micrometres, and the nets between blocks carry their loads in the top level.

.ends mirror

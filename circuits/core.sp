* Bandgap core: junctions, ratio resistors and dummies
.subckt core a b vrefc y f vss

* PNP array, 5 x 7 units, common centroid (D dummy):
*   D  D  D  D  D  D  D
*   D  Q2 Q2 D  Q2 Q2 D
*   D  D  QO Q1 Q3 D  D
*   D  Q2 Q2 D  Q2 Q2 D
*   D  D  D  D  D  D  D
* Every junction is the W3p40L3p40 unit. Q2 is eight instances, never m=, so that each
* unit draws its own mismatch.
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqout vss vss eout sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss y sky130_fd_pr__pnp_05v5_W3p40L3p40

* PNP dummies, 4 inside the array and a ring of 20
xqd1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd23 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* Every ratio resistor is built from one unit, res_xhigh_po w=2 l=20 (20.6 kOhm).
* R2 and R3 are first-cut counts. The fit of eta and m sets the final R2/R1 and R2/R3,
* and both are changed by adding or removing whole units in the groups below.

* R1, 2 series x 6 parallel, 6.87 kOhm, 480 um^2 of body
xr1a1 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1a2 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1a3 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1a4 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1a5 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1a6 b r1m vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b1 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b2 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b3 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b4 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b5 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr1b6 r1m e2 vss sky130_fd_pr__res_xhigh_po w=2 l=20

* R2, 5 series x 2 parallel, 51.6 kOhm (7.5 x R1), 400 um^2 of body
xr2a1 vrefc r2m1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2a2 vrefc r2m1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2b1 r2m1 r2m2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2b2 r2m1 r2m2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2c1 r2m2 r2m3 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2c2 r2m2 r2m3 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2d1 r2m3 r2m4 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2d2 r2m3 r2m4 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2e1 r2m4 eout vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr2e2 r2m4 eout vss sky130_fd_pr__res_xhigh_po w=2 l=20

* R3 to A, 3 series x 5 parallel, 12.4 kOhm (R2/4.17)
xr3aa1 y r3am1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3aa2 y r3am1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3aa3 y r3am1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3aa4 y r3am1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3aa5 y r3am1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ab1 r3am1 r3am2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ab2 r3am1 r3am2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ab3 r3am1 r3am2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ab4 r3am1 r3am2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ab5 r3am1 r3am2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ac1 r3am2 a vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ac2 r3am2 a vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ac3 r3am2 a vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ac4 r3am2 a vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ac5 r3am2 a vss sky130_fd_pr__res_xhigh_po w=2 l=20

* R3 to B, the same
xr3ba1 y r3bm1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ba2 y r3bm1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ba3 y r3bm1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ba4 y r3bm1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3ba5 y r3bm1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bb1 r3bm1 r3bm2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bb2 r3bm1 r3bm2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bb3 r3bm1 r3bm2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bb4 r3bm1 r3bm2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bb5 r3bm1 r3bm2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bc1 r3bm2 b vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bc2 r3bm2 b vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bc3 r3bm2 b vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bc4 r3bm2 b vss sky130_fd_pr__res_xhigh_po w=2 l=20
xr3bc5 r3bm2 b vss sky130_fd_pr__res_xhigh_po w=2 l=20

* RF, 32 series, 660 kOhm, so 1.8 uA at VREF_core
xrf1 f rf1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf6 rf5 rf6 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf7 rf6 rf7 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf8 rf7 rf8 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf9 rf8 rf9 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf10 rf9 rf10 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf11 rf10 rf11 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf12 rf11 rf12 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf13 rf12 rf13 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf14 rf13 rf14 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf15 rf14 rf15 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf16 rf15 rf16 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf17 rf16 rf17 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf18 rf17 rf18 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf19 rf18 rf19 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf20 rf19 rf20 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf21 rf20 rf21 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf22 rf21 rf22 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf23 rf22 rf23 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf24 rf23 rf24 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf25 rf24 rf25 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf26 rf25 rf26 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf27 rf26 rf27 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf28 rf27 rf28 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf29 rf28 rf29 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf30 rf29 rf30 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf31 rf30 rf31 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrf32 rf31 vss vss sky130_fd_pr__res_xhigh_po w=2 l=20

* Resistor dummies, one at each end of the unit row
xrd1 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrd2 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=20

.ends core

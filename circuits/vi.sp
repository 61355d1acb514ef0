* V-I loop: forces VREF_core across RF through MF
.subckt vi vdd vss vrefc f vgf vg pd_b

* Bias from the core mirror, 1 uA
* A 1/8 copy of M1, so the loop runs only once the core conducts.
xmb nb vg vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=8 nf=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Input pair, NMOS for headroom at inputs of 1.15 to 1.25 V
* Narrow and long on purpose: the low gm sets the loop's unity-gain frequency
* below the pole that RF makes at f.
xmn1 d1 vrefc tail vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 d2 f tail vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Diode loads, LVT so that the pair keeps VDS at 1.62 V
xmp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output mirrors at 1:2
* VGF sits 1.45 to 1.5 V below vdd (MF in strong inversion), so the output is pulled
* down by an NMOS mirror rather than taken from a stage biased near vdd.
xmp3 vgf d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 n3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 vgf n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MF, two units that M4 and the trim DAC copy
* Two, so that MF still passes IF with low resistors at ss, 1.62 V, -40 C, where one unit ran VGF to 63 mV.
xmfa f vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb f vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dominant pole at VGF, 2 pF to vdd so that MF and M4 keep their VSG
* Kept small because VGF slews about 1.5 V down from the reset level before MF conducts.
* The 62 kOhm in series puts a zero near the loop's crossover. The DAC's unit gates once loaded VGF, and
* without them the margin fell to 48 deg at ss_cold, while a larger capacitor slowed the wake and raised
* the start-up peak of VREF_core to 60 mV.
xcc vz vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrz1 vgf rz1 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrz2 rz1 rz2 vss sky130_fd_pr__res_xhigh_po w=2 l=20
xrz3 rz2 vz vss sky130_fd_pr__res_xhigh_po w=2 l=20

* Power-down pull-up, holds MF and M4 off in reset
xmpu vgf pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads: every net inside the V-I loop is under 20 um (under 1 fF), beside gate capacitances of 5 fF
* and more, and f and vgf carry their loads in the top level.

.ends vi

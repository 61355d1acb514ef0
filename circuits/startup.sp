* Start-up injector on VG
.subckt startup vdd vss vg vrefc b pd pd_b

* Weak pull-up of the sense node, 12 to 39 nA over corners
* The chain stays on in reset, while xmsp holds the sense node at vdd, so its 24 inner nodes are charged
* before the logic lets go. Uncharged, they took 20 us to pass any current at ss_cold.
xmpu1 st2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 st3 vss st2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu3 st4 vss st3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu4 st5 vss st4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu5 st6 vss st5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu6 st7 vss st6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu7 st8 vss st7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu8 st9 vss st8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu9 st10 vss st9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu10 st11 vss st10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu11 st12 vss st11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu12 st13 vss st12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu13 st14 vss st13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu14 st15 vss st14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu15 st16 vss st15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu16 st17 vss st16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu17 st18 vss st17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu18 st19 vss st18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu19 st20 vss st19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu20 st21 vss st20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu21 st22 vss st21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu22 st23 vss st22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu23 st24 vss st23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu24 sense vss st24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp sense pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Copy of M1's current, about 30 nA, PTAT like M1
* Three 0.42/20 in series, because one 0.42/20 already carries 100 nA at tt.
xmcp1 cp1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcp2 cp2 vg cp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcp3 cg vg cp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcd cg cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Release path, in series: VREF_core above the trip, and four copies of the core's current
* The sense node falls only when both conduct more than the pull-up. In a low state M1 carries almost
* nothing, so the injector stays on whatever VREF_core reads, and the trip on VREF_core (0.43 to 0.66 V)
* only has to sit below a running core.
xmsn sense vrefc sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc1 sm cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc2 sm cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc3 sm cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc4 sm cg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Inverter and gate; the first is long to keep its crowbar small on the slow sense node
xmi1n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n arm senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p arm senseb narm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi3n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Disarm in reset
xmdisp narm pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmdis arm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp level: a quarter of M1 at about half its density, fed by a long NMOS string while armed
* VR sits 18 to 148 mV above the working VG over corners and -40 to 85 C, except at ff, 1.98 V, -40 C,
* where it is 14 mV below and the clamp holds the core slightly above its current until the sense lets go.
* A res_xhigh_po feed landed on a false operating point (an inner node near -1e9 V) at ss_cold.
xmrep vr vr vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=8 nf=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
xmrs1 vr arm rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs2 rs1 arm rs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs3 rs2 arm rs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs4 rs3 arm rs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs5 rs4 arm rs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs6 rs5 arm rs6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs7 rs6 arm rs7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrs8 rs7 arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvr vr arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp comparator, about 0.8 uA at tt
xmkt ct vr vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=8 nf=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
xmkg cd vg ct ct sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkr clamp vr ct ct sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkd cd cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkm clamp cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmko clamp clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkoff clamp arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Injector, about 76 times the comparator's excess current, 33 to 120 uA at most
* It only stops VG from rising above VR, so in the right basin the OTA always pulls away from it.
xmi vg clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Nudge on B while clamping
* It pulls B below A, so an OTA whose Miller node was dragged down with VG before it had bias
* unwinds sooner.
xmnudge b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Wire loads: the block is about 30 um across, so its nets are under 2 fF beside the 20 um long devices' own
* capacitance; vg, vrefc and b carry their loads in the top level.

.ends startup

* Two-stage Miller OTA with folded-cascode first stage, input short and hold switches
.subckt ota vdd vss inp inn vg vgb oout vgs dacp dacn cal cal_b srch srch_b

* bias from VG, 0.5 uA at the density of M1 (34/8 at 8 uA), so every current here is PTAT.
* vgb is VG taken on the mirror's side of the net, so a loop probe at VG sees this bias as load.
xmbias nbias vgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
* diode and pbias mirror cascoded, so their VDS equals that of the folding sinks
xmnbk nbias nbc nbd vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnb nbd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnpk pbias nbc npd vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnp npd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias: a cascode VGS over a weak-inversion diode, which puts the folding nodes
* near 0.45 V and keeps the pair saturated at 0.54 V of common mode. Its current comes from
* VG like xmbias, not from pbias, because pbias needs nbc first and the two held each other off.
xmpc nbc vgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnbc nbc nbc nw vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias start: while a copy of xmbias outruns two nbias sinks, det rises, a follower fed from VG
* charges nbias (about 30 pF of sink gates) and pbias is pulled down with it. Left alone, nbias took 3.6
* to 7.6 us to wake and pbias fell last, so the second stage could only sink.
xmsc det vgb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmsd1 det nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd2 det nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss ns vgb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsf ns det nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsq pq det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsr pbias nbias pq vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 5 uA, weak inversion so that 0.1 V of VSD is enough at ss, 1.62 V, -40 C
xmt1 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt2 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt3 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt4 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt5 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt6 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt7 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt8 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt9 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt10 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, lvt, wells on the common source; W/L 1600/0.35 keeps it near weak inversion
* at 2.5 uA, where the DAC step gm/I holds best over temperature
xmpa1 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa2 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa3 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa4 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa5 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa6 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa7 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa8 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa9 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa10 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa11 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa12 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa13 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa14 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa15 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpa16 fold gp cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb1 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb2 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb3 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb4 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb5 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb6 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb7 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb8 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb9 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb10 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb11 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb12 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb13 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb14 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb15 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58
xmpb16 foldb inn cs cs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29.0 as=29.0 pd=200.58 ps=200.58

* folding sinks, 5 uA each, which leaves 2.5 uA in each cascode. Their current noise
* reaches the input directly, so each unit is 4/20 for low flicker and a low gm.
xmsa1 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa2 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa3 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa4 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa5 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa6 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa7 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa8 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa9 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa10 fold nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb1 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb2 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb3 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb4 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb5 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb6 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb7 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb8 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb9 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb10 foldb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes (8/2, so that their flicker stays off the input) and lvt mirror load (20/2),
* 2.5 uA each side
xmca x1 nbc fold vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb xd nbc foldb vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla x1 xd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlb xd xd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The DAC's common-mode current is mirrored out of foldb, so only its difference reaches
* the fold. A flat common-mode current there would not scale with the PTAT bias and would
* load the output through the bias path from VG.
xmd1 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 foldb dacn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC limit and foldback
* The DAC is flat while this stage's bias follows VG, so a high code held with a starved bias pushed VG further up
* and the loop found low states (VREF_core 0.81 to 0.92 V at ss_cold, code 31). xmlim sits beside xmcb at the same
* VGS, so it passes at most 5/8 of xmcb's current, about 1.6 times the DAC's code-31 current at ss_cold. Beyond
* that the excess lifts dacp until the lvt diode xmfb hands it to the dacn mirror, and the DAC then pulls VG down.
xmlim dacp nbc foldb vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfb dacp dacp dacn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 6 uA: 12/2 fingers at the density of the load (8 um/uA), so the balance needs no
* input offset, and sinks at the density of nbias. Its gm (about 160 uS) keeps the output pole near
* 3.5 MHz with about 7 pF of mirror gates and C_hold on VG, above the loop's 0.8 MHz crossover.
xm2p1 oout x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2p2 oout x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2p3 oout x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2p4 oout x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2n1 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n2 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n3 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n4 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n5 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n6 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n7 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n8 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n9 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n10 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n11 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n12 oout nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second-stage source limit, about 4 times its bias
* Without it an unbiased OTA sources tens of uA through x1 and holds VG against the injector.
xm2lim1 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2lim2 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2lim3 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2lim4 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Miller capacitor (about 2.6 pF) with a 20.6 kOhm nulling resistor, opened in search. The resistor is
* well above 1/gm2 (about 6 kOhm), so its zero sits in the left half-plane near the output pole and
* buys back the phase that the 6 uA second stage costs;
* the switch sits on the oout side, where VG is low enough for a single NMOS
xcc x1 cz sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrz1 cz cm vss sky130_fd_pr__res_xhigh_po w=2 l=20
xmsc cm srch_b oout vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input short: the inp gate follows inn in search. Transmission gates of lvt devices,
* because A and B reach 0.85 V at 1.62 V and -40 C, where regular devices leave a pole of
* the switch resistance and the 1.5 pF pair gate near 200 kHz
xmip gp srch_b inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmipp gp srch inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin gp srch inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminp gp srch_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold switch, well under 1/gm2 so it adds no pole, and C_hold (about 0.9 pF) on VG
* L = 0.35 because at ff and 85 C a 0.15 switch leaked about 30 nA into VG once oout swung away in an
* open phase, 2.4 mV of droop in 0.8 us.
xmhn vg cal_b oout vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhp vg cal oout vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xch vg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sampled copy of VG for the latch, on about 0.5 pF so that the latch kickback stays small
xmvn vgs srch_b vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvp vgs srch vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs vgs vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Wire loads: the input pair's 32 fingers span about 120 um, so cs, fold and foldb carry about 6 fF of met1 each
* beside several picofarads of gate and junction, and x1 about 3 fF beside its 1.8 pF; both are left out. vg,
* oout, vgs, dacp and dacn between blocks carry their loads in the top level.

.ends ota

* Output buffer, telescopic cascode OTA as a unity-gain follower
.subckt buffer vdd vss inp inn out vg pd

* bias from VG, about 0.3 uA each at tt
xmb1 nb vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=8 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmb2 vcn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, 7.4 uA, each unit twice the diode
* Twice the first cut's tail, because the closed-loop output resistance is 1/gm of the pair and the
* ADC's 57 nA average draw must cost under 1.1 mV at ss_cold.
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate, a dense diode on the common source
* It follows the input, so the pair keeps 0.15 to 0.21 V of VDS anywhere in 1.15 to 1.27 V. Its
* 0.24 uA comes out of the tail, which leaves 3.6 uA in each side of the pair.
xmcr vcn vcn cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, 160/2.5 each side, weak inversion
* Sized for offset (0.40 mV sigma over 12 seeds) and flicker; it sets most of the 37 nV/rtHz at 10 kHz.
xmp1 n1 inp cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 n1 inp cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3 n1 inp cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp4 n1 inp cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn1 n2 inn cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2 n2 inn cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn3 n2 inn cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn4 n2 inn cs vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS cascodes, 80/4 for a high gm*ro
xmcna1 rup vcn n1 vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcna2 rup vcn n1 vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcnb1 out vcn n2 vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcnb2 out vcn n2 vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascode gate, a dense lvt diode
* Its VSG exceeds the loads' by about 0.15 to 0.27 V over the corners, which sets the loads' VSD. The lvt
* devices need 0.2 V or more of VSD before their gm*ro passes 40.
xmsd vcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wide-swing lvt mirror, loads and cascodes 160/4
* Cascode wells sit on their sources, so their VSG matches the loads'. At ff_hot the loads' VSG is
* only 0.29 V and the diode-side cascode runs in triode, which costs nothing but a little mirror error.
xmla1 pa rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmla2 pa rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmla3 pa rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmla4 pa rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb1 pb rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb2 pb rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb3 pb rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb4 pb rup vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpca1 rup vcp pa pa sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpca2 rup vcp pa pa sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpca3 rup vcp pa pa sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpca4 rup vcp pa pa sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpcb1 out vcp pb pb sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpcb2 out vcp pb pb sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpcb3 out vcp pb pb sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpcb4 out vcp pb pb sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* C_out, two 70 x 70 um, 19.7 pF, the dominant pole and the ADC's charge reservoir
xco1 out vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xco2 out vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* power-down clamps
xmdb nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdo out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads: the pair, cascodes and loads sit in one column about 60 um tall, so their nets carry under 3 fF
* beside tens of femtofarads of gate and junction; vfilt and vref carry their loads in the top level.

.ends buffer

* Calibration logic held in its ready state, with the trim code given
.subckt idle_logic vdd vss pd cal srch half lclk ready t0 t1 t2 t3 t4 code=16

* Levels follow the supply, as the logic's own outputs would; 1 kOhm stands for a driver's resistance.
bpd npd vss v = 0
bcal ncal vss v = 0
bsrch nsrch vss v = 0
bhalf nhalf vss v = 0
blclk nlclk vss v = 0
bready nready vss v = v(vdd, vss)
bt0 nt0 vss v = ({floor(code/1) - 2*floor(code/2)}) * v(vdd, vss)
bt1 nt1 vss v = ({floor(code/2) - 2*floor(code/4)}) * v(vdd, vss)
bt2 nt2 vss v = ({floor(code/4) - 2*floor(code/8)}) * v(vdd, vss)
bt3 nt3 vss v = ({floor(code/8) - 2*floor(code/16)}) * v(vdd, vss)
bt4 nt4 vss v = ({floor(code/16) - 2*floor(code/32)}) * v(vdd, vss)
rpd npd pd 1k
rcal ncal cal 1k
rsrch nsrch srch 1k
rhalf nhalf half 1k
rlclk nlclk lclk 1k
rready nready ready 1k
rt0 nt0 t0 1k
rt1 nt1 t1 1k
rt2 nt2 t2 1k
rt3 nt3 t3 1k
rt4 nt4 t4 1k
.ends idle_logic

asstrim comparator offset: latch trip point against the OTA balance point, at the OTA input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/ota.sp
.include ../circuits/dac.sp
.include ../circuits/latch.sp

.param ifine=0 idc=0 sconf=0 ksv=1 gsv=0 gpre=0

vsupply vdd 0 {vdd}

* VG from a copy of M1 on a PTAT 8 uA (it stands for C_hold and the mirror in search),
* A from a junction on the same current, B at A, both through the core's impedances
bptat vg 0 i = 8e-6*(temper+273.15)/300.15
xm1 vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=8 ad=9.86 as=9.86 pd=68.58 ps=68.58
bq1 0 a0 i = 8e-6*(temper+273.15)/300.15
xq1 0 0 a0 sky130_fd_pr__pnp_05v5_W3p40L3p40
* servos for the operating points: ksv drives B toward the balance, gsv drives the current
eservo b0 a0 vg oout {ksv}
ra a0 a 3.2k
rb b0 b 10.1k

* vgf from a copy of MF on a flat 1.7 uA; code 16
iflat vgf 0 1.7u
xmf vgf vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit0 vdd 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xit1 vdd 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xit2 vdd 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xit3 vdd 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xit4 0 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xit0b t0 0 0 vdd vdd t0_b sky130_fd_sc_hd__inv_1
xit1b t1 0 0 vdd vdd t1_b sky130_fd_sc_hd__inv_1
xit2b t2 0 0 vdd vdd t2_b sky130_fd_sc_hd__inv_1
xit3b t3 0 0 vdd vdd t3_b sky130_fd_sc_hd__inv_1
xit4b t4 0 0 vdd vdd t4_b sky130_fd_sc_hd__inv_1

* A fine offset is injected as a current into dacp: ifine and idc set it. gpre holds oout
* near VG until 0.45 us, so that each trial starts close to the balance and not from a rail,
* from which the open-loop OTA recovers slowly.
bfine vdd dacp i = {ifine} + {idc} + 1u*tanh({gsv}*(v(vg) - v(oout))/1u)
+ + 1u*tanh({gpre}*(v(vg) - v(oout))/1u)*(time < 0.45u)

* controls: cal high throughout (VG stays on its source), srch rises at 0.5 us and holds vgs,
* lclk at 5 MHz, high for 100 ns, pd low
vcalin calin 0 0
vsrchin srchin 0 pwl(0 {vdd*(1-sconf)} 0.5u {vdd*(1-sconf)} 0.502u 0)
vlclkin lclkin 0 pulse({vdd} 0 0.55u 2n 2n 98n 200n)
vpdin pdin 0 {vdd}
xical calin 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1
xicalb cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xisrch srchin 0 0 vdd vdd srch sky130_fd_sc_hd__inv_1
xisrchb srch 0 0 vdd vdd srch_b sky130_fd_sc_hd__inv_1
xilclk lclkin 0 0 vdd vdd lclk sky130_fd_sc_hd__inv_2
xipd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xota vdd 0 b a vg vg oout vgs dacp dacn cal cal_b srch srch_b ota
xdac vdd vgf t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b dacp dacn dac
xlatch vdd 0 oout vgs lclk pd cmp latch
xload cmp 0 0 vdd vdd cmp_in sky130_fd_sc_hd__inv_1

.control
setplot const
let ok = 1
let d0 = 0
let d1 = 0
let kv = 0
let ibal = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0

* conversion from the injected current to the OTA input, in normal configuration
alterparam ifine=0
reset
op
let const.d0 = v(b) - v(a)
alterparam ifine=20n
reset
op
let const.d1 = v(b) - v(a)
let const.kv = (const.d0 - const.d1)/20n

* balance point in search configuration, found by a current servo of 20 uA/V, whose
* residual at oout (under 50 mV for the 9 mV trim reach) is a few microvolts at the input.
* It is limited to 1 uA, since a larger current saturates the folding node and the operating
* point then settles with oout at a rail.
alterparam ifine=0
alterparam ksv=0
alterparam sconf=1
alterparam gsv=20u
reset
op
let const.ibal = 1u*tanh(20*(v(vg) - v(oout)))
if abs(v(vg) - v(oout)) > 50m
  let const.ok = 0
end

* clocked latch: bisect the injected current over 20 nA either side of the balance point
* (about 290 uV at the input), in seven trials. Each trial holds the current, lets the
* open-loop OTA settle for 2 us as a search bit does, and reads cmp after the strobe at 2.75 us.
let const.lo = const.ibal - 20n
let const.hi = const.ibal + 20n
alterparam sconf=0
alterparam gsv=0
alterparam gpre=20u
let const.n = 0
while const.n < 7
  let const.mid = (const.lo + const.hi)/2
  alterparam idc=$&const.mid
  reset
  tran 5n 3u
  let last = length(v(cmp)) - 1
  if v(cmp)[last] > 0.9
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  let const.n = const.n + 1
end
setplot const
let itrip = (lo + hi)/2
if abs(itrip - ibal) > 19n
  let ok = 0
end
let offset_uv = (itrip - ibal)*kv*1e6
if ok = 1
  print kv ibal itrip
  print offset_uv
else
  echo the balance point or the latch trip was not found
  print ibal itrip
end
.endc
.end

asstrim offset trim: input-referred shift at codes 0 and 31, and the step at -40, 27 and 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/ota.sp
.include ../circuits/dac.sp

.param code=16

vsupply vdd 0 {vdd}

* VG from a copy of M1 on a PTAT 8 uA, A from a junction on the same current. A servo of
* unity gain drives B toward the balance point (oout at VG), which it reaches to within the
* input difference over the open-loop gain, and the OTA's bias stays where the core puts it
* whatever the code. A higher servo gain stalls the operating point.
bptat vg 0 i = 8e-6*(temper+273.15)/300.15
xm1 vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=8 ad=9.86 as=9.86 pd=68.58 ps=68.58
bq1 0 a0 i = 8e-6*(temper+273.15)/300.15
xq1 0 0 a0 sky130_fd_pr__pnp_05v5_W3p40L3p40
eservo b0 a0 vg oout 1
ra a0 a 3.2k
rb b0 b 10.1k

* vgf from a copy of MF on a flat 1.7 uA
iflat vgf 0 1.7u
xmf vgf vgf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold open, inputs on B and A
vcalin calin 0 0
vsrchin srchin 0 {vdd}
xical calin 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1
xicalb cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xisrch srchin 0 0 vdd vdd srch sky130_fd_sc_hd__inv_1
xisrchb srch 0 0 vdd vdd srch_b sky130_fd_sc_hd__inv_1

* trim code through kit inverters, as the logic drives it
vt0in t0in 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
vt1in t1in 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vt2in t2in 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vt3in t3in 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vt4in t4in 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
xit0 t0in 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xit1 t1in 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xit2 t2in 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xit3 t3in 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xit4 t4in 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xit0b t0 0 0 vdd vdd t0_b sky130_fd_sc_hd__inv_1
xit1b t1 0 0 vdd vdd t1_b sky130_fd_sc_hd__inv_1
xit2b t2 0 0 vdd vdd t2_b sky130_fd_sc_hd__inv_1
xit3b t3 0 0 vdd vdd t3_b sky130_fd_sc_hd__inv_1
xit4b t4 0 0 vdd vdd t4_b sky130_fd_sc_hd__inv_1

xota vdd 0 b a vg vg oout vgs dacp dacn cal cal_b srch srch_b ota
xdac vdd vgf t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b dacp dacn dac

* latch inputs on oout and vgs
xl1 0 oout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 0 vgs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58


.control
setplot const
let ok = 1
let diff = vector(3)
let steps = vector(3)
let lo = 0
let k = 0

* offset shift at codes 0 and 31 against 16, at the corner's temperature
foreach c 16 0 31
  alterparam code=$c
  reset
  op
  let const.diff[const.k] = v(b) - v(a)
  if abs(v(oout) - v(vg)) > 20m
    let const.ok = 0
  end
  let const.k = const.k + 1
end
setplot const
let shift0 = (diff[0] - diff[1])*1e3
let shift31 = (diff[0] - diff[2])*1e3
if ok = 0
  echo the servo did not settle at one of codes 16, 0 and 31
else
  let range_mv = min(abs(shift0), abs(shift31))
  if (shift0 ge 0) or (shift31 le 0)
    echo the trim moves the wrong way: $&shift0 mV at code 0, $&shift31 mV at code 31
    let range_mv = 0
  end
  print shift0 shift31 range_mv
end

* mean step over the whole code range at three temperatures
let k = 0
foreach t -40 27 85
  alterparam code=0
  reset
  option temp=$t
  op
  let const.lo = v(b) - v(a)
  if abs(v(oout) - v(vg)) > 20m
    let const.ok = 0
  end
  alterparam code=31
  reset
  option temp=$t
  op
  if abs(v(oout) - v(vg)) > 20m
    let const.ok = 0
  end
  let const.steps[const.k] = (const.lo - (v(b) - v(a)))/31*1e6
  let const.k = const.k + 1
end
setplot const
if ok = 1
  let step_m40_uv = steps[0]
  let step_27_uv = steps[1]
  let step_85_uv = steps[2]
  print step_m40_uv step_27_uv step_85_uv
else
  echo the servo did not settle in the temperature runs
end
.endc
.end

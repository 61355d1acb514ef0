asstrim core loop gain, broken at VG by Tian's method, logic idle in its ready state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/asstrim.sp
.include idle_logic.sp


vsupply vdd 0 {vdd}
xlogic vdd 0 pd cal srch half lclk ready t0 t1 t2 t3 t4 idle_logic code=16
xanalog vdd 0 vref vgo vg cmp pd cal srch half lclk ready t0 t1 t2 t3 t4 ready_out trim0 trim1 trim2 trim3 trim4 asstrim_analog
xadc 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
ccmp cmp 0 5f

.include operating_point.sp

* probe: series source from the OTA's side to the mirror's side, current injected on the mirror's side
vprobe vg vgo dc 0 ac 1
iprobe 0 vg dc 0 ac 0

.control
op
let vref_op = v(vref)
let filter_gap = abs(v(xanalog.vfilt) - v(xanalog.vrefc))
* A false point of res_xhigh_po or a failed operating point must not give a figure
if (vref_op > 0.9) and (vref_op < 1.5) and (filter_gap < 20m)
  ac dec 20 1 1g
  let vx1 = v(vg)
  let ix1 = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1g
  let vx2 = v(vg)
  let ix2 = i(vprobe)
  wrdata loop.dat real(ac1.vx1) imag(ac1.vx1) real(ac1.ix1) imag(ac1.ix1) real(vx2) imag(vx2) real(ix2) imag(ix2)
else
  echo the operating point is false or off, VREF $&vref_op V, so no loop gain is written
end
.endc
.end

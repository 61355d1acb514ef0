asstrim supply rejection, logic idle in its ready state at code 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/asstrim.sp
.include idle_logic.sp


vsupply vdd 0 dc {vdd} ac 1
xlogic vdd 0 pd cal srch half lclk ready t0 t1 t2 t3 t4 idle_logic code=16
xanalog vdd 0 vref vg vg cmp pd cal srch half lclk ready t0 t1 t2 t3 t4 ready_out trim0 trim1 trim2 trim3 trim4 asstrim_analog
xadc 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
ccmp cmp 0 5f

.include operating_point.sp

.control
op
let vref_op = v(vref)
let filter_gap = abs(v(xanalog.vfilt) - v(xanalog.vrefc))
* A false point of res_xhigh_po or a failed operating point must not give a figure
if (vref_op > 0.9) and (vref_op < 1.5) and (filter_gap < 20m)
  print v(vref) v(xanalog.vrefc)
  ac dec 20 10 1meg
  meas ac vref_db find vdb(vref) at=1e3
  let psrr_1k_db = -vref_db
  print psrr_1k_db
  wrdata psrr.dat vdb(vref)
else
  echo the operating point is false or off, VREF $&vref_op V, so no rejection is printed
end
.endc
.end

asstrim VREF under the switched-capacitor ADC load, logic idle in its ready state at code 16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/asstrim.sp
.include idle_logic.sp
.include sc_load.sp


vsupply vdd 0 {vdd}
xlogic vdd 0 pd cal srch half lclk ready t0 t1 t2 t3 t4 idle_logic code=16
xanalog vdd 0 vref vg vg cmp pd cal srch half lclk ready t0 t1 t2 t3 t4 ready_out trim0 trim1 trim2 trim3 trim4 asstrim_analog
xadc vref 0 sc_load start=5u
ccmp cmp 0 5f

.include operating_point.sp

* 5 us unloaded, then 30 load cycles; the last 5 are measured. The load's edges are breakpoints, so steps up
* to 10 ns between them leave the figures within a microvolt or two of 2 ns steps, in less than half the time.
.option klu
.tran 2n 35u 0 10n

.control
save v(vref) v(xanalog.vfilt) v(xanalog.vrefc)
run
meas tran vref_unloaded avg v(vref) from=3u to=4.9u
meas tran vfilt_unloaded avg v(xanalog.vfilt) from=3u to=4.9u
meas tran vrefc_unloaded avg v(xanalog.vrefc) from=3u to=4.9u
let filter_gap = abs(vfilt_unloaded - vrefc_unloaded)

* A failed operating point leaves vfilt uncharged behind R_filt, and a false one puts VREF out of range;
* neither may give a figure. The transient fallback ends with 1.2 to 1.9 mV across R_filt (6 to 30 ms of it),
* where an operating point solved from every node gives 27 uV, so the gap allowed is 5 mV.
if (vref_unloaded > 0.9) and (vref_unloaded < 1.5) and (filter_gap < 5m)
  meas tran vref_loaded avg v(vref) from=30u to=35u
  let error_mv = 1e3*abs(vref_loaded - vref_unloaded)
  print error_mv

* Deviation 700 ns after each charge edge, just before the switch opens and the ADC keeps its sample
  meas tran sample1 find v(vref) at=30.8u
  meas tran sample2 find v(vref) at=31.8u
  meas tran sample3 find v(vref) at=32.8u
  meas tran sample4 find v(vref) at=33.8u
  meas tran sample5 find v(vref) at=34.8u
  let deviation1 = 1e3*abs(sample1 - vref_unloaded)
  let deviation2 = 1e3*abs(sample2 - vref_unloaded)
  let deviation3 = 1e3*abs(sample3 - vref_unloaded)
  let deviation4 = 1e3*abs(sample4 - vref_unloaded)
  let deviation5 = 1e3*abs(sample5 - vref_unloaded)
  compose deviations values $&deviation1 $&deviation2 $&deviation3 $&deviation4 $&deviation5
  let kick_mv = vecmax(deviations)
  echo kick_mv = $&kick_mv

* the kick itself, deepest dip in the last cycle
  meas tran dip min v(vref) from=34.1u to=34.3u
  let dip_mv = 1e3*(vref_unloaded - dip)
  print dip_mv
else
  echo the operating point is false or off, VREF $&vref_unloaded V and vfilt $&filter_gap V from VREF_core, so no figure is printed
end
.endc
.end

asstrim core alone with ideal branch currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/core.sp

xcore a b vrefc y f 0 core

* Servo in place of the OTA and mirror: three equal currents, raised until a and b agree
* The clamp at 1 uA keeps the solution off the point with no current.
bservo ctl 0 v = max(1, min(30, 8 + 1e5*(v(a) - v(b))))
ga 0 a ctl 0 1u
gb 0 b ctl 0 1u
gc 0 vrefc ctl 0 1u

* V-I loop and M4: f held at VREF_core, and Q3 fed four times the current in RF
ef fsrc 0 vrefc 0 1
vsense fsrc f 0
fy 0 y vsense 4

.nodeset v(ctl)=8 v(a)=0.73 v(b)=0.73 v(y)=0.73 v(vrefc)=1.15 v(f)=1.15

.control
op
let vrefc_v = v(vrefc)
let iptat_ua = v(ctl)
let vr1_mv = (v(b) - v(xcore.e2)) * 1000
print vrefc_v iptat_ua vr1_mv
.endc
.end

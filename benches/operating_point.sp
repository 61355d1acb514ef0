* Start of every operating point of the whole analog part: res_xhigh_po can settle on a false point, and
* at ss_cold the point fails without the buffer's inner nodes set, so the solution starts near the true one.
.option reltol=1e-5 vntol=1e-8
.nodeset v(xanalog.vrefc)=1.15 v(vref)=1.15 v(xanalog.vfilt)=1.15 v(xanalog.f)=1.15 v(xanalog.a)=0.73 v(xanalog.b)=0.73 v(xanalog.y)=0.73 v(vg)={vdd-1.3}
.nodeset v(xanalog.xbuffer.cs)=0.5 v(xanalog.xbuffer.vcn)=1.35 v(xanalog.xbuffer.rup)={vdd-0.6} v(xanalog.xbuffer.vcp)={vdd-0.85} v(xanalog.xbuffer.nb)=0.65

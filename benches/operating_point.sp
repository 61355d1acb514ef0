* Start of every operating point of the whole analog part: res_xhigh_po can settle on a false point, and
* at ss_cold the point fails without the buffer's inner nodes set, so the solution starts near the true one.
.option reltol=1e-5 vntol=1e-8
.nodeset v(xanalog.vrefc)=1.15 v(vref)=1.15 v(xanalog.vfilt)=1.15 v(xanalog.f)=1.15 v(xanalog.a)=0.73 v(xanalog.b)=0.73 v(xanalog.y)=0.73 v(vg)={vdd-1.3}
.nodeset v(xanalog.xbuffer.cs)=0.5 v(xanalog.xbuffer.vcn)=1.35 v(xanalog.xbuffer.rup)={vdd-0.6} v(xanalog.xbuffer.vcp)={vdd-0.85} v(xanalog.xbuffer.nb)=0.65
* Every inner node of R_filt too: left at zero they sent Newton to the transient fallback, which costs a minute
* and stops about 1 mV from the solution that gmin stepping then finds.
.nodeset v(xanalog.xfilter.rf1)=1.15 v(xanalog.xfilter.rf2)=1.15 v(xanalog.xfilter.rf3)=1.15 v(xanalog.xfilter.rf4)=1.15 v(xanalog.xfilter.rf5)=1.15 v(xanalog.xfilter.rf6)=1.15 v(xanalog.xfilter.rf7)=1.15 v(xanalog.xfilter.rf8)=1.15 v(xanalog.xfilter.rf9)=1.15 v(xanalog.xfilter.rf10)=1.15 v(xanalog.xfilter.rf11)=1.15 v(xanalog.xfilter.rf12)=1.15 v(xanalog.xfilter.rf13)=1.15 v(xanalog.xfilter.rf14)=1.15 v(xanalog.xfilter.rf15)=1.15 v(xanalog.xfilter.rf16)=1.15 v(xanalog.xfilter.rf17)=1.15 v(xanalog.xfilter.rf18)=1.15 v(xanalog.xfilter.rf19)=1.15 v(xanalog.xfilter.rf20)=1.15 v(xanalog.xfilter.rf21)=1.15 v(xanalog.xfilter.rf22)=1.15 v(xanalog.xfilter.rf23)=1.15 v(xanalog.xfilter.rf24)=1.15 v(xanalog.xfilter.rf25)=1.15 v(xanalog.xfilter.rf26)=1.15 v(xanalog.xfilter.rf27)=1.15

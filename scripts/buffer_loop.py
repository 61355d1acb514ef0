"""Loop gain of the output buffer inside the IP, broken at its feedback input by Tian's method, logic idle at code 16.

The follower is opened in a copy of the top level, so the buffer keeps its own input (vfilt), bias and load.
"""

import re
import sys

import calibration
import decks
import loopgain
import spice

FOLLOWER = "xbuffer vdd vss vfilt vref vref vg pd buffer"
OPENED = ["xbuffer vdd vss vfilt feedback vref vg pd buffer",
          "vprobe feedback vref dc 0 ac 1",
          "iprobe 0 feedback dc 0 ac 0"]
EXTRA = [f"xcext{index} vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70" for index in range(1, 6)]
PROBE_V = "v.xanalog.vprobe"
PROBE_I = "i.xanalog.iprobe"


def opened_top():
    top = decks.top_level(decks.folder())
    if top.count(FOLLOWER) != 1:
        raise spice.SpiceError("the top level has no single buffer follower to open")
    return top.replace(FOLLOWER, "\n".join(OPENED))


def run(name, extra, start):
    deck = "\n".join([
        f"* buffer loop, {name}", decks.header(), decks.cells(), opened_top(), decks.bench_file("idle_logic.sp"),
        "vsupply vdd 0 {vdd}", calibration.ANALOG, calibration.LOAD, *extra,
        "xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code=16", "ccmp cmp 0 5f",
        start,
        ".control", "op", "print v(vref) v(xanalog.vfilt) v(xanalog.vrefc)",
        "ac dec 20 1 1g", "let vx1 = v(xanalog.feedback)", f"let ix1 = i({PROBE_V})",
        f"alter {PROBE_V} acmag=0", f"alter {PROBE_I} acmag=1",
        "ac dec 20 1 1g", "let vx2 = v(xanalog.feedback)", f"let ix2 = i({PROBE_V})",
        f"wrdata {name}.dat real(ac1.vx1) imag(ac1.vx1) real(ac1.ix1) imag(ac1.ix1) "
        "real(vx2) imag(vx2) real(ix2) imag(ix2)",
        ".endc", ".end"])
    log = decks.run(deck + "\n", name)
    volts = dict(re.findall(r"(?m)^v\((\S+)\)\s*=\s*(\S+)", log))
    if set(volts) != {"vref", "xanalog.vfilt", "xanalog.vrefc"}:
        raise spice.SpiceError(f"the run {name} printed no operating point")
    vref, vfilt, vrefc = (float(volts[node]) for node in ("vref", "xanalog.vfilt", "xanalog.vrefc"))
    if not 0.9 < vref < 1.5 or abs(vfilt - vrefc) > 1e-3:
        raise spice.SpiceError(f"the operating point of {name} is false or unsettled: vref {vref:.4g} V, "
                               f"vfilt {vfilt:.4g} V against VREF_core {vrefc:.4g} V")
    return loopgain.figures(decks.folder() / f"{name}.dat", f"{name}_")


def main():
    # Both runs start from every node of a held operating point, which has its own retries for the false points
    # of res_xhigh_po; from the partial node set every method failed at ss, 1.98 V, -40 C.
    start = calibration.held([calibration.MIDDLE])[calibration.MIDDLE].nodes
    for name, value in {**run("alone", [], start), **run("loaded", EXTRA, start)}.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

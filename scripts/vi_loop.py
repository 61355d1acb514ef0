"""Phase margin of the V-I loop, broken at the gate of its input device on f by Tian's method, logic idle at code 16."""

import sys

import calibration
import decks
import loopgain

# The probe sits between f, driven by MF and RF, and the gate that senses it, so the loop is broken at a
# node that carries no DC current.
PROBE = ["vprobe fgate f dc 0 ac 1", "iprobe 0 fgate dc 0 ac 0"]


def netlist():
    text = calibration.cells(0.0, False)
    text = calibration.edit(text, "vi", r"(?im)^(xmn2 +\S+) +f +", r"\1 fgate ", "break the loop")
    return calibration.edit(text, "vi", r"(?im)^(\.ends\b)", "\n".join(PROBE) + "\n\\1", "break the loop")


def main():
    deck = "\n".join([
        "* V-I loop gain", decks.header(), netlist(), calibration.top(), decks.bench_file("idle_logic.sp"),
        calibration.ANALOG, calibration.LOAD,
        "xlogic vdd 0 pd cal srch lclk rdy t0 t1 t2 t3 t4 idle_logic code=16",
        "vsupply vdd 0 {vdd}", "ccmp cmp 0 5f", calibration.NODESET,
        ".control", "ac dec 20 1 1g",
        "let vx1 = v(xanalog.xvi.fgate)", "let ix1 = i(v.xanalog.xvi.vprobe)",
        "alter v.xanalog.xvi.vprobe acmag=0", "alter i.xanalog.xvi.iprobe acmag=1",
        "ac dec 20 1 1g",
        "let vx2 = v(xanalog.xvi.fgate)", "let ix2 = i(v.xanalog.xvi.vprobe)",
        "wrdata loop.dat real(ac1.vx1) imag(ac1.vx1) real(ac1.ix1) imag(ac1.ix1) "
        "real(vx2) imag(vx2) real(ix2) imag(ix2)",
        ".endc", ".end"])
    decks.run(deck, "vi_loop")
    return loopgain.main()


if __name__ == "__main__":
    sys.exit(main())

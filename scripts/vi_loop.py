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
    # The loop is probed from every node of a held operating point, which has its own retries for the false
    # points of res_xhigh_po; the partial node set alone overflowed at ss_cold.
    start = calibration.held([calibration.MIDDLE])[calibration.MIDDLE].nodes
    deck = "\n".join([
        "* V-I loop gain", decks.header(), netlist(), calibration.top(), decks.bench_file("idle_logic.sp"),
        calibration.ANALOG, calibration.LOAD,
        "xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code=16",
        "vsupply vdd 0 {vdd}", "ccmp cmp 0 5f", start,
        ".control", "ac dec 20 1 1g",
        "let vx1 = v(xanalog.xvi.fgate)", "let ix1 = i(v.xanalog.xvi.vprobe)",
        "alter v.xanalog.xvi.vprobe acmag=0", "alter i.xanalog.xvi.iprobe acmag=1",
        "ac dec 20 1 1g",
        "let vx2 = v(xanalog.xvi.fgate)", "let ix2 = i(v.xanalog.xvi.vprobe)",
        "wrdata loop.dat real(ac1.vx1) imag(ac1.vx1) real(ac1.ix1) imag(ac1.ix1) "
        "real(vx2) imag(vx2) real(ix2) imag(ix2)",
        ".endc", ".end"])
    log = calibration.run_or_overflow(deck, "vi_loop")
    if log is None:
        raise loopgain.LoopError("the V-I loop's operating point overflowed inside res_xhigh_po")
    for name, value in loopgain.figures(decks.folder() / "loop.dat").items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

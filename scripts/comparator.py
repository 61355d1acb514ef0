"""Latch offset referred to the OTA input, from search trials on the whole analog part.

Each trial is the one the logic runs: the loop settles in closed loop at the code, then the OTA output is held off VG,
the pair's inputs are shorted and the latch is strobed at the end of the open phase. In closed loop the pair sees
-(V(B) - V(A)) less than at the short, so that is the input the trial decides on. An offset forced inside the OTA
moves it, and the latch offset is the input at which the decision flips, found by bisection.
"""

import os
import re
import sys

import calibration
import decks
import spice
import trim

CODE = 16
CLOCK = 200e-9
# The logic opens the loop in a trial's count 12 and holds lclk high through count 15.
OPEN = 100e-9
STROBE = OPEN + 3 * CLOCK
STOP = STROBE + CLOCK
# the window of trial inputs, either side of the balance, and the number of halvings
WINDOW = 500e-6
HALVINGS = 7

# An operating point outside these is a false one of res_xhigh_po, or the injector holding VG
VREF_RANGE = (1.05, 1.30)
MAX_GAP = 1e-3

# The half unit stays off, so that the figure is the latch's own offset and not the half code that the logic adds
DRIVERS = [
    "vpd pd 0 0",
    "vhalf half 0 0",
    "vready rdy 0 0",
    f"vcal cal 0 pwl(0 0 {OPEN:g} 0 {OPEN + 2e-9:g} {{vdd}})",
    f"vsrch srch 0 pwl(0 0 {OPEN:g} 0 {OPEN + 2e-9:g} {{vdd}})",
    f"vlclk lclk 0 pwl(0 0 {STROBE:g} 0 {STROBE + 2e-9:g} {{vdd}} {STOP:g} {{vdd}} {STOP + 2e-9:g} 0)",
]


def code_drivers(code):
    return [f"vt{bit} t{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(decks.code_bits(code))]


def trial(name, u_expression):
    """Control lines of one trial at the input u_expression (a vector expression in volts), echoed as name."""
    return [
        f"let const.u = {u_expression}",
        "let const.f = const.u + const.d0",
        "alterparam forced = $&const.f",
        "reset",
        f"tran 10n {STOP:g}",
        f"meas tran seen find v(xanalog.a) at={OPEN - 5e-9:g}",
        f"meas tran seen_b find v(xanalog.b) at={OPEN - 5e-9:g}",
        f"meas tran gap find v(xanalog.oout) at={OPEN - 5e-9:g}",
        f"meas tran gap_vg find v(vg) at={OPEN - 5e-9:g}",
        f"meas tran decision find v(cmp) at={STOP - 20e-9:g}",
        "let input = seen - seen_b",
        "let gapv = gap - gap_vg",
        f"echo {name} $&input $&gapv $&decision",
    ]


def body(code):
    return [decks.header(), trim.cells(), decks.top_level(decks.folder()), calibration.ANALOG, calibration.LOAD,
            ".param forced=0",
            "vsupply vdd 0 {vdd}", *DRIVERS, *code_drivers(code), "ccmp cmp 0 5f",
            ".option reltol=1e-5 vntol=1e-8 method=gear itl4=100"]


def start(code=CODE):
    """The node set of the closed loop at the code, from which every trial's operating point is solved.

    Each trial's transient begins from its own operating point. From the partial node set alone 3 of 5 mismatch
    samples met a point where the kit's resistor model overflowed, and one trial began 2.7 V off. A start point
    that still overflows is solved 0.01 K away, which only seeds the node set.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    for nudge in (0.0, *calibration.NUDGES):
        setting = [f"option temp = {corner + nudge:g}"] if nudge else []
        log = calibration.run_or_overflow("\n".join(["* latch offset, start point", *body(code), calibration.NODESET,
                                                     ".control", *setting, "op", "print all", ".endc", ".end"]),
                                          "comparator_start")
        if log is not None:
            return calibration.node_set(log)
    raise spice.SpiceError("the start point overflowed inside res_xhigh_po at the corner and 0.01 K either side")


def deck(start_set, code=CODE):
    """One run: the balance at the code, the two ends of the window, then the bisection."""
    lines = [
        "setplot const", "let d0 = 0", "let u = 0", "let f = 0", "let lo = 0", "let hi = 0",
        "let low_level = 0", "let k = 0",
        "op",
        "let const.d0 = v(xanalog.b) - v(xanalog.a)",
        "let vrefc = v(xanalog.vrefc)",
        "let gapv = v(xanalog.oout) - v(vg)",
        "echo balance $&const.d0 $&vrefc $&gapv",
        *trial("end_low", f"-{WINDOW:g}"),
        "let const.low_level = decision",
        *trial("end_high", f"{WINDOW:g}"),
        f"let const.lo = -{WINDOW:g}",
        f"let const.hi = {WINDOW:g}",
        "let const.k = 0",
        f"while const.k < {HALVINGS}",
        *trial("step", "(const.lo + const.hi)/2"),
        "if abs(decision - const.low_level) < 0.5",
        "let const.lo = const.u",
        "else",
        "let const.hi = const.u",
        "end",
        "let const.k = const.k + 1",
        "end",
    ]
    # Convergence aids only: Gear integration, more iterations a time point, and the closed loop's own node set.
    return "\n".join(["* latch offset from search trials", *body(code), start_set, ".control", *lines, ".endc", ".end"])


def parse(log, vdd):
    """(balance (d0, VREF_core, gap), [(name, input, gap, level)] in run order); a missing or garbled line raises."""
    balance = re.findall(r"(?m)^balance (\S+) (\S+) (\S+)\s*$", log)
    if len(balance) != 1:
        raise spice.SpiceError("the run printed no balance point")
    trials = [(name, float(input_v), float(gap), float(level))
              for name, input_v, gap, level in re.findall(r"(?m)^(end_low|end_high|step) (\S+) (\S+) (\S+)\s*$", log)]
    names = [name for name, *_ in trials]
    if names != ["end_low", "end_high"] + ["step"] * HALVINGS:
        raise spice.SpiceError(f"the run gave {len(trials)} of the {HALVINGS + 2} trials asked for")
    for name, _, _, level in trials:
        if min(abs(level), abs(level - vdd)) > 0.2 * vdd:
            raise spice.SpiceError(f"cmp sat at {level:.3g} V after a strobe ({name}), neither low nor high")
    return tuple(float(word) for word in balance[0]), trials


def offset(balance, trials, vdd):
    """The trial input at which the decision flips, in volts."""
    _, vrefc, gap = balance
    if not VREF_RANGE[0] < vrefc < VREF_RANGE[1] or abs(gap) > MAX_GAP:
        raise spice.SpiceError(f"the balance point is not the settled loop: VREF_core {vrefc:.4g} V, "
                               f"oout - VG {gap * 1e3:.3g} mV")
    for name, input_v, gap, _ in trials:
        if abs(gap) > MAX_GAP:
            raise spice.SpiceError(f"the loop had not settled before a trial ({name}): oout - VG {gap * 1e3:.3g} mV")
    low = trials[0][3] > vdd / 2
    high = trials[1][3] > vdd / 2
    if low == high:
        raise spice.SpiceError(f"the decision is the same at both ends of the window (+-{WINDOW * 1e6:g} uV), "
                               "so the trip lies outside it")
    below, above = trials[0][1], trials[1][1]
    for _, input_v, _, level in trials[2:]:
        if (level > vdd / 2) == low:
            below = input_v
        else:
            above = input_v
    return (below + above) / 2


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    balance, trials = parse(decks.run(deck(start()), "comparator"), vdd)
    print(f"offset_uv = {offset(balance, trials, vdd) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

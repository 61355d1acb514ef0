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
            # At reltol 1e-4 every trial decided as at 1e-5 and the trials next to the trip read the same inputs, so
            # the offset was the same at all three corners; only the trials 250 uV out read up to 1.5 uV apart
            ".option reltol=1e-4 vntol=1e-8 method=gear itl4=100"]


def start(code=CODE):
    """The node set of the closed loop at the code, from which every trial's operating point is solved.

    Each trial's transient begins from its own operating point. From the partial node set alone 3 of 5 mismatch
    samples met a point where the kit's resistor model overflowed, and one trial began 2.7 V off. A start point
    that still overflows is solved 0.01 K away, which only seeds the node set.

    The point is solved at the default reltol of 1e-3, which halves its gmin stepping (10.8 s to 5.9 s at tt), since
    every trial solves its own operating point from it at the bench's tighter tolerance.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    for nudge in (0.0, *calibration.NUDGES):
        setting = ["option reltol=1e-3"] + ([f"option temp = {corner + nudge:g}"] if nudge else [])
        log = calibration.run_or_overflow("\n".join(["* latch offset, start point", *body(code), calibration.NODESET,
                                                     ".control", *setting, "op", "print all", ".endc", ".end"]),
                                          "comparator_start")
        if log is not None:
            return calibration.node_set(log)
    raise spice.SpiceError("the start point overflowed inside res_xhigh_po at the corner and 0.01 K either side")


def deck(start_set, vdd, ends=(), code=CODE):
    """One run: the balance at the code, then the bisection, or else the trials at the window's ends named in ends.

    A decision above vdd/2 is taken to mean an input above the trip, which is how the design decides (+500 uV gave
    cmp high at tt); where the bisection then sees one side alone, main() tries that end, and a latch the other way
    round fails there.
    """
    lines = ["setplot const", "let d0 = 0", "let u = 0", "let f = 0", "let lo = 0", "let hi = 0", "let k = 0",
             "op",
             "let const.d0 = v(xanalog.b) - v(xanalog.a)",
             "let vrefc = v(xanalog.vrefc)",
             "let gapv = v(xanalog.oout) - v(vg)",
             "echo balance $&const.d0 $&vrefc $&gapv"]
    if ends:
        for name in ends:
            lines += trial(name, f"{-WINDOW if name == 'end_low' else WINDOW:g}")
    else:
        lines += [
            f"let const.lo = -{WINDOW:g}",
            f"let const.hi = {WINDOW:g}",
            "let const.k = 0",
            f"while const.k < {HALVINGS}",
            *trial("step", "(const.lo + const.hi)/2"),
            f"if decision < {vdd / 2:g}",
            "let const.lo = const.u",
            "else",
            "let const.hi = const.u",
            "end",
            "let const.k = const.k + 1",
            "end",
        ]
    # Convergence aids only: Gear integration, more iterations a time point, and the closed loop's own node set.
    return "\n".join(["* latch offset from search trials", *body(code), start_set, ".control", *lines, ".endc", ".end"])


def parse(log, vdd, names=("step",) * HALVINGS):
    """(balance (d0, VREF_core, gap), [(name, input, gap, level)] in run order); a missing or garbled line raises."""
    balance = re.findall(r"(?m)^balance (\S+) (\S+) (\S+)\s*$", log)
    if len(balance) != 1:
        raise spice.SpiceError("the run printed no balance point")
    trials = [(name, float(input_v), float(gap), float(level))
              for name, input_v, gap, level in re.findall(r"(?m)^(end_low|end_high|step) (\S+) (\S+) (\S+)\s*$", log)]
    if tuple(name for name, *_ in trials) != tuple(names):
        raise spice.SpiceError(f"the run gave {len(trials)} of the {len(names)} trials asked for")
    for name, _, _, level in trials:
        if min(abs(level), abs(level - vdd)) > 0.2 * vdd:
            raise spice.SpiceError(f"cmp sat at {level:.3g} V after a strobe ({name}), neither low nor high")
    return tuple(float(word) for word in balance[0]), trials


def unseen_ends(trials, vdd):
    """The window's ends on whose side the bisection saw no decision, so that the trip may lie beyond them."""
    ends = []
    if all(level > vdd / 2 for name, _, _, level in trials if name == "step"):
        ends.append("end_low")
    if all(level < vdd / 2 for name, _, _, level in trials if name == "step"):
        ends.append("end_high")
    return ends


def offset(balance, trials, vdd):
    """The trial input at which the decision flips, in volts: between the highest input decided low and the lowest
    decided high. Each side must have a decision of its own, from the bisection or from a trial at that end."""
    _, vrefc, gap = balance
    if not VREF_RANGE[0] < vrefc < VREF_RANGE[1] or abs(gap) > MAX_GAP:
        raise spice.SpiceError(f"the balance point is not the settled loop: VREF_core {vrefc:.4g} V, "
                               f"oout - VG {gap * 1e3:.3g} mV")
    for name, input_v, gap, _ in trials:
        if abs(gap) > MAX_GAP:
            raise spice.SpiceError(f"the loop had not settled before a trial ({name}): oout - VG {gap * 1e3:.3g} mV")
    for name, _, _, level in trials:
        if name in ("end_low", "end_high") and (level > vdd / 2) != (name == "end_high"):
            raise spice.SpiceError(f"the decision at the {name.split('_')[1]} end of the window (+-{WINDOW * 1e6:g} uV) "
                                   "is the other side's, so the trip lies outside it or the latch is the wrong way round")
    lows = [input_v for _, input_v, _, level in trials if level < vdd / 2]
    highs = [input_v for _, input_v, _, level in trials if level > vdd / 2]
    if not lows or not highs:
        raise spice.SpiceError("the trials hold no decision on one side of the trip")
    below, above = max(lows), min(highs)
    if below > above:
        raise spice.SpiceError(f"a decision low at {below * 1e6:.4g} uV lies above one high at {above * 1e6:.4g} uV")
    return (below + above) / 2


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    start_set = start()
    balance, trials = parse(decks.run(deck(start_set, vdd), "comparator"), vdd)
    # The window's ends are tried only where the bisection saw one side alone
    ends = unseen_ends(trials, vdd)
    if ends:
        _, end_trials = parse(decks.run(deck(start_set, vdd, ends), "comparator_ends"), vdd, ends)
        trials = end_trials + trials
    print(f"offset_uv = {offset(balance, trials, vdd) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

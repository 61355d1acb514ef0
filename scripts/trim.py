"""Offset trim on the whole analog part with the code held: the reach of codes 0 and 31, and the mean step at -40, 27 and 85 C.

Each code is held with an offset forced at the OTA's + input that roughly cancels the trim, so the loop settles with
VREF near its trimmed value, as on a die that chose that code. A die with no offset held at code 31 sits near 1.0 V,
on the start-up injector's trip at -40 C, and the injector then fights the loop.
"""

import argparse
import os
import re
import sys

import calibration
import decks
import spice

MIDDLE = calibration.MIDDLE
NOMINAL_STEP = 0.7e-3

# (code, temperature); None is the corner's own temperature. The reach and the step over temperature are
# separate runs, so that a point that fails in one leaves the other's figures standing.
REACH = [(16, None), (0, None), (31, None)]
OVER_TEMPERATURE = [(0, -40), (31, -40), (0, 27), (31, 27), (0, 85), (31, 85)]
POINTS = REACH + OVER_TEMPERATURE

# an operating point outside these is a false one of res_xhigh_po, or the injector holding VG
VREF_RANGE = (1.05, 1.30)
MAX_GAP = 1e-3
# A settled loop at code 0 or 31 away from 27 C keeps what the forced offset does not cancel, a few millivolts
# when the step drifts; past 5 mV the OTA is not balancing.
MAX_INPUT = 5e-3
MAX_VI_ERROR = 50e-3


def cells():
    """The sign-off netlist with a source of value {forced} between the pair's + gates and the node that the input
    short drives."""
    return calibration.cells("{forced}", False)


def forced(code):
    """The offset that code cancels at the nominal step, in volts."""
    return (MIDDLE - code) * NOMINAL_STEP


def body():
    return [decks.header(), cells(), decks.top_level(decks.folder()), decks.bench_file("idle_logic.sp"),
            calibration.ANALOG, calibration.LOAD, f".param code={MIDDLE} forced=0",
            "xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code={code}",
            "vsupply vdd 0 {vdd}", "ccmp cmp 0 5f"]


def start():
    """The node set of the balanced loop at code 16, from which every held code is solved."""
    log = decks.run("\n".join(["* offset trim, start point", *body(), calibration.NODESET, ".control", "op",
                               "print all", ".endc", ".end"]), "trim_start")
    return calibration.node_set(log)


def deck(start_set, points=POINTS, nudge=0.0):
    """The deck that holds each point in turn; nudge moves every point's temperature by that many kelvin."""
    corner = float(os.environ["SIGNOFF_TEMP"])
    steps = []
    for code, celsius in points:
        steps += [f"alterparam code={code}", f"alterparam forced={forced(code):.6g}", "reset"]
        if celsius is not None or nudge:
            steps.append(f"option temp={(corner if celsius is None else celsius) + nudge:g}")
        steps += ["op",
                  "let input = v(xanalog.b) - v(xanalog.a)",
                  "let vrefc = v(xanalog.vrefc)",
                  "let vi_error = v(xanalog.f) - v(xanalog.vrefc)",
                  "let gap = v(xanalog.oout) - v(vg)",
                  f"echo trim_point {code} {'corner' if celsius is None else celsius} $&input $&vrefc $&vi_error $&gap"]
    # Source stepping overflows inside res_xhigh_po at some held points and prints an error before the transient
    # fallback solves them, so it is left out here. Every point is still checked for the settled loop.
    return "\n".join(["* offset trim with held codes", *body(), start_set, ".control", "optran 1 1 0 10u 6m 0", *steps,
                      ".endc", ".end"])


def parse(log, points=POINTS):
    """[(code, temperature or None, input-referred shift source values...)] of every point, in the order asked for."""
    found = []
    for code, celsius, *numbers in re.findall(r"(?m)^trim_point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log):
        found.append((int(code), None if celsius == "corner" else float(celsius), *(float(word) for word in numbers)))
    asked = [(code, celsius) for code, celsius in points]
    if [(code, celsius) for code, celsius, *_ in found] != asked:
        raise spice.SpiceError(f"the run gave {len(found)} of the {len(points)} operating points asked for")
    return found


def check(point):
    """Raise when an operating point is not the settled loop."""
    code, celsius, input_v, vrefc, vi_error, gap = point
    where = f"code {code} at {'the corner' if celsius is None else f'{celsius:g} C'}"
    if not VREF_RANGE[0] < vrefc < VREF_RANGE[1]:
        raise spice.SpiceError(f"VREF_core is {vrefc:.4g} V with {where}, a false point or a second state of the loop")
    if abs(vi_error) > MAX_VI_ERROR:
        raise spice.SpiceError(f"the V-I loop is {vi_error * 1e3:.3g} mV off with {where}")
    if abs(gap) > MAX_GAP or abs(input_v) > MAX_INPUT:
        raise spice.SpiceError(f"the loop did not settle with {where}: oout - VG {gap * 1e3:.3g} mV, "
                               f"V(B) - V(A) {input_v * 1e3:.3g} mV")


def settled(point, start_set, asked, index):
    """The point, or the same point solved again 0.01 K either side when it is a false one of res_xhigh_po.

    From code 16's nodes Newton can land on a false point at code 31 (VREF_core 3.0 V at ss_cold), as the held
    codes of the other benches do, and 0.01 K away it finds the settled loop.
    """
    for nudge in calibration.NUDGES:
        try:
            check(point)
            return point
        except spice.SpiceError:
            log = calibration.run_or_overflow(deck(start_set, [asked], nudge), f"trim_again{index}_{nudge:g}")
            if log is not None:
                point = parse(log, [asked])[0]
    check(point)
    return point


def figures(points):
    """The reach of codes 0 and 31 at the corner, and the mean step at three temperatures with its largest departure
    from 27 C, each where its points were run.

    A point's input-referred shift is V(B) - V(A) plus the offset forced there, against code 16.
    """
    shift = {(code, celsius): input_v + forced(code) for code, celsius, input_v, *_ in points}
    found = {}
    if all(point in shift for point in REACH):
        middle = shift[(MIDDLE, None)]
        shift0 = (shift[(0, None)] - middle) * 1e3
        shift31 = (shift[(31, None)] - middle) * 1e3
        if shift0 <= 0 or shift31 >= 0:
            raise spice.SpiceError(f"the trim moves the wrong way: {shift0:.4g} mV at code 0, {shift31:.4g} mV at code 31")
        found.update({"shift0_mv": shift0, "shift31_mv": shift31, "range_mv": min(shift0, -shift31)})
    if all(point in shift for point in OVER_TEMPERATURE):
        steps = {celsius: (shift[(0, celsius)] - shift[(31, celsius)]) / 31 * 1e6 for celsius in (-40, 27, 85)}
        if min(steps.values()) <= 0:
            raise spice.SpiceError(f"the step is not positive at every temperature: {steps}")
        drift = max(abs(steps[-40] - steps[27]), abs(steps[85] - steps[27])) / steps[27] * 100
        found.update({"step_m40_uv": steps[-40], "step_27_uv": steps[27], "step_85_uv": steps[85],
                      "step_drift_pct": drift})
    if not found:
        raise spice.SpiceError("the points given hold neither the reach nor the step over temperature")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--over-temperature", action="store_true",
                        help="the step at -40, 27 and 85 C rather than the reach at the corner")
    args = parser.parse_args()
    asked = OVER_TEMPERATURE if args.over_temperature else REACH
    start_set = start()
    points = parse(decks.run(deck(start_set, asked), "trim"), asked)
    for index, point in enumerate(points):
        points[index] = settled(point, start_set, asked[index], index)
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The trim search on the whole circuit, then DC runs with the chosen code held. Used by the command benches.

Both decks hold the same analog instances in the same order, so a mismatch sample draws the same devices in each.
"""

import os
import re
from collections import namedtuple
from pathlib import Path

import decks
import spice
import waveform

ANALOG = ("xanalog vdd 0 vref vg vg cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ready trim0 trim1 trim2 trim3 trim4 "
          "asstrim_analog")
LOAD = "xadc 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6"
RELEASE = 2e-6
# The logic's clock rises this long after reset release, where the old 2 ns clock edge crossed half the supply
FIRST_RISE = 38e-9
STOP = 40e-6
# Largest time step of the whole-circuit transients. With the clock digital, the steps between the logic's edges
# are set by this alone: 30 ns gives the decisions, droops and start-up figures of 5 and 10 ns in about half the
# time (doc/notes/ci-bench-time.md).
MAX_STEP = 30e-9
GUARD = 10e-9


def top(clock=None):
    return decks.top_level(decks.folder(), clock)


def edit(text, cell, pattern, replacement, what):
    """The netlist with pattern replaced inside one subcircuit; a pattern that matches nothing is an error."""
    part = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends\b[^\n]*", text)
    if not part:
        raise spice.SpiceError(f"the netlist has no {cell} to {what}")
    body, count = re.subn(pattern, replacement, part[0])
    if not count:
        raise spice.SpiceError(f"nothing in {cell} matched, so the bench cannot {what}")
    return text.replace(part[0], body)


def cells(offset_mv, open_r3):
    """The sign-off netlist, with an offset forced on the OTA's input pair, or R3 taken out of the core.

    offset_mv is a number in millivolts, or a string that ngspice evaluates in volts (a parameter a bench alters).
    """
    text = decks.cells()
    if offset_mv:
        # The offset sits between the pair's + gates and the node that the input short drives, so the
        # search sees it as the OTA's own offset.
        text = edit(text, "ota", r"(?im)^(xmpa\d+ +\S+) +gp +", r"\1 gp_forced ", "force an offset")
        value = offset_mv if isinstance(offset_mv, str) else f"{offset_mv * 1e-3:g}"
        text = edit(text, "ota", r"(?im)^(\.ends\b)", f"vforced gp_forced gp {value}\n\\1", "force an offset")
    if open_r3:
        # The units at y open both R3 strings. Found by net, because the extracted core's devices are numbered.
        text = edit(text, "core", r"(?im)^(x\S*\s+(?:y\s+\S+|\S+\s+y)\s+\S+\s+sky130_fd_pr__res_xhigh_po\b.*)$",
                    r"* \1 (open)", "open R3")
    return text


Search = namedtuple("Search", "code droop_mv log")


def search(offset_mv=0.0, open_r3=False):
    """The co-simulated calibration from power-up at the corner: its code, VG's worst droop in a hold, and the log.

    The initial point at zero supply can overflow inside res_xhigh_po (a mismatch sample at tt did), and the run is
    then made again 0.01 K away, as the held points are.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    for nudge in (0.0, *NUDGES):
        setting = [f"option temp = {corner + nudge:g}"] if nudge else []
        deck = "\n".join([
            "* trim search at the corner", decks.header(), cells(offset_mv, open_r3),
            top(clock=(RELEASE + FIRST_RISE, STOP)), ANALOG, LOAD,
            "xctrl vdd 0 clk en rst_n cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ctrl",
            "vsupply vdd 0 pwl(0 0 1u {vdd})",
            f"vreset rstsrc 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 10e-9:g} {{vdd}})", "rreset rstsrc rst_n 200",
            "ren vdd en 10k", "rclock clk 0 1meg",
            ".option klu", f".tran 10n {STOP:g} 0 {MAX_STEP:g}",
            ".control", *setting,
            "save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(ready) v(vref) v(vg) v(cal)", "run",
            *(f"meas tran level{bit} find v(trim{bit}) at={STOP - 20e-9:g}" for bit in range(5)),
            f"meas tran ready_level find v(ready) at={STOP - 20e-9:g}",
            "wrdata search.dat v(vg) v(cal)", "wrnodev search_end.ic",
            ".endc", ".end"])
        log = run_or_overflow(deck, "search" if not nudge else f"search{nudge:+g}")
        if log is not None:
            break
    else:
        raise spice.SpiceError("the search overflowed inside res_xhigh_po at the corner and 0.01 K either side")
    found = decks.values(log)
    seed(decks.folder() / "search_end.ic", "", offset_mv, open_r3)
    vdd = float(os.environ["SIGNOFF_VDD"])
    missing = [name for name in [*(f"level{bit}" for bit in range(5)), "ready_level"] if name not in found]
    if missing:
        raise spice.SpiceError(f"the search printed no {', '.join(missing)}")
    if found["ready_level"] < vdd / 2:
        raise spice.SpiceError(f"ready was still low at {STOP * 1e6:g} us, so the search did not finish")
    columns = spice.read_table(decks.folder() / "search.dat")
    droop = waveform.hold_droop(columns[0], columns[1], columns[3], vdd / 2, GUARD)
    if droop is None:
        raise spice.SpiceError("the search run holds no complete hold of VG")
    code = sum(1 << bit for bit in range(5) if found[f"level{bit}"] > vdd / 2)
    return Search(code, droop * 1e3, log)


MIDDLE = 16

# Node sets and options of every operating point of the whole analog part
NODESET = decks.bench_file("operating_point.sp")
CELSIUS = list(range(-40, 90, 5))
PLAUSIBLE = (0.9, 1.5)
FILTER_GAP = 0.02
SWEEP_GAP = 2e-3
# The middle of R_filt, where a false point of res_xhigh_po shows first
FILTER_MIDDLE = "v(xanalog.xfilter.rf14)"
# A temperature whose operating point lands on a false point is solved again this far away
NUDGES = (0.01, -0.01)

Held = namedtuple("Held", "vref vrefc input_mv curve nudged nodes")

# Every node of code 16's held point, by (offset_mv, open_r3), solved once a run
_middle_nodes = {}
# Every node of each code solved so far, {(offset_mv, open_r3): {code: node set}}
_solved_nodes = {}
# The analog nodes at the end of a whole-circuit run, {(offset_mv, open_r3): node set}
_seeds = {}
OPTIONS = "\n".join(line for line in NODESET.split("\n") if line.lower().startswith(".option"))


def held(codes, sweep=False, offset_mv=0.0, open_r3=False):
    """{code: Held} with each code held in the ready state: VREF, VREF_core and V(B) - V(A) at the corner, the
    sweep, how many of its points had to be nudged, and a .nodeset of every node of the point.

    res_xhigh_po lets Newton's method wander to kilovolts inside R_filt, where the kit's voltage coefficient
    makes the body negative, and accept that as converged, since vref is a node with no DC path beyond the
    filter. Every method of ngspice's tried (gmin, source stepping, tighter tolerances, a .dc continuation in
    temperature) lands on the same point at the same temperature, while 0.01 K away the true point is found.
    So each code is first solved from the analog nodes of the nearest code already solved, if any, then at
    the corner from the partial node set, each temperature of the sweep then from every node of the nearest
    temperature solved, and a point that is still false is solved again 0.01 K away, and last from every node
    of code 16's point.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    results = {}
    for code in codes:
        body = held_body(code, offset_mv, open_r3)
        log = None
        starts = [(NODESET, nudge) for nudge in (0.0, *NUDGES)]
        solved = _solved_nodes.setdefault((offset_mv, open_r3), {})
        if not solved and (offset_mv, open_r3) in _seeds:
            # The first code of a run has no solved neighbour; the end of the run's own search or start-up holds the
            # loop settled at its code, which Newton finishes in a few steps where the partial node set can take the
            # 6 ms fallback (41 s for code 23 at tt, -4.2 mV forced)
            starts.insert(0, (OPTIONS + "\n" + _analog_nodes(_seeds[(offset_mv, open_r3)]), 0.0))
        if solved:
            # From the partial node set some codes end in the 6 ms transient fallback, which costs half a minute
            # and stops about a millivolt short behind R_filt. Newton from the nearest code's point converges in
            # a few steps.
            nearest = min(solved, key=lambda other: (abs(other - code), other))
            starts.insert(0, (OPTIONS + "\n" + _analog_nodes(solved[nearest]), 0.0))
        if code != MIDDLE:
            # Far from code 16 the partial node set can lead into a second state of the loop (the V-I loop railed,
            # VREF_core near 0.8 V at ss_cold) that a start-up run does not reach; every node of code 16's point
            # leads to the working one.
            starts.append((None, 0.0))
        for start, nudge in starts:
            if start is None:
                start = _middle_start(offset_mv, open_r3)
            setting = [f"option temp = {corner + nudge:g}"] if nudge else []
            deck = "\n".join([f"* VREF with code {code} held", *body, start, ".control", *setting, "op",
                              "let vref_v = v(vref)", "let vrefc_v = v(xanalog.vrefc)", f"let middle = {FILTER_MIDDLE}",
                              "let input_mv = (v(xanalog.b) - v(xanalog.a))*1e3", "print vref_v vrefc_v middle input_mv",
                              "print all", ".endc", ".end"])
            log = run_or_overflow(deck, f"held{code}")
            if log is None:
                continue
            found = decks.values(log)
            if any(name not in found for name in ("vref_v", "vrefc_v", "middle", "input_mv")):
                raise spice.SpiceError(f"the run with code {code} printed no VREF, filter node or input difference")
            if _sound(found["vref_v"], found["middle"]):
                break
        else:
            raise spice.SpiceError(f"the run with code {code} gave no sound operating point (a false point, a second "
                                   "state or an overflow) at the corner, 0.01 K either side, or from code 16's point")
        if "Transient op started" in log:
            # The 6 ms fallback stops about a millivolt short behind R_filt, and Newton from its nodes finishes it
            again = run_or_overflow(deck.replace(start, OPTIONS + "\n" + node_set(log)), f"held{code}_again")
            redone = {} if again is None else decks.values(again)
            if (all(name in redone for name in ("vref_v", "vrefc_v", "middle", "input_mv"))
                    and _sound(redone["vref_v"], redone["middle"])):
                log, found = again, redone
        nodes = node_set(log)
        solved[code] = nodes
        if code == MIDDLE:
            _middle_nodes[(offset_mv, open_r3)] = nodes
        gap = found["vref_v"] - found["middle"]
        curve, nudged = _sweep(code, body, nodes, gap) if sweep else (None, 0)
        results[code] = Held(found["vref_v"], found["vrefc_v"], found["input_mv"], curve, nudged, nodes)
    return results


def held_body(code, offset_mv=0.0, open_r3=False):
    """The lines of a deck of the whole analog part with the code held by the idle logic in the ready state."""
    return [decks.header(), cells(offset_mv, open_r3), top(), decks.bench_file("idle_logic.sp"), ANALOG, LOAD,
            f"xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code={code}",
            "vsupply vdd 0 {vdd}", "ccmp cmp 0 5f"]


def _analog_nodes(node_set):
    """The node set less the nodes that follow the code's bits (the logic, the trim lines and the DAC's switches).

    Left at another code's levels they kept Newton from converging, and code 27 fell back to the transient
    even from code 28's point (tt, -7.8 mV forced).
    """
    kept = [word for word in node_set.split()[1:]
            if not re.match(r"v\((t\d|trim\d|xlogic\.|xanalog\.t\d|xanalog\.xdac\.)", word)]
    return ".nodeset " + " ".join(kept)


def seed(path, prefix, offset_mv=0.0, open_r3=False):
    """Keep the analog nodes that a whole-circuit run wrote with wrnodev at its end as the first start of the held
    points, with the instance prefix of the run's analog part (such as "xip.") taken off."""
    text = Path(path).read_text()
    nodes = re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)\s*$", text)
    analog = [(name[len(prefix):], value) for name, value in nodes if name.startswith(prefix + "xanalog.")]
    if len(analog) < 50:
        raise spice.SpiceError(f"{path} holds only {len(analog)} nodes of the analog part")
    _seeds[(offset_mv, open_r3)] = ".nodeset " + " ".join(f"v({name})={value}" for name, value in analog)


def _middle_start(offset_mv, open_r3):
    if (offset_mv, open_r3) not in _middle_nodes:
        held([MIDDLE], offset_mv=offset_mv, open_r3=open_r3)
    return _middle_nodes[(offset_mv, open_r3)]


def _sound(vref, middle, gap=None):
    """No DC current flows in R_filt once ready, so its middle sits within the buffer's offset of VREF; a point
    that parts them by more than FILTER_GAP is false, even with VREF in range (0.38 V against 1.004 V was seen).
    Along a sweep that offset moves by a fraction of a millivolt, so a point whose gap is more than SWEEP_GAP from
    the held point's own gap is false too (18 mV with VREF 23 mV low was seen at ff, 1.98 V, -30 C)."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    sound = (PLAUSIBLE[0] < vref < PLAUSIBLE[1] and -0.1 < middle < vdd + 0.1
             and abs(vref - middle) < FILTER_GAP)
    return sound and (gap is None or abs(vref - middle - gap) < SWEEP_GAP)


def node_set(log):
    """A .nodeset line of every node voltage that an operating point's 'print all' gave."""
    nodes = re.findall(r"(?m)^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log.split("print all", 1)[-1])
    nodes = [(name, value) for name, value in nodes if name not in {"vref_v", "vrefc_v", "middle", "input_mv"}]
    if len(nodes) < 50:
        raise spice.SpiceError(f"the operating point printed only {len(nodes)} node voltages")
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in nodes)


def _sweep(code, body, node_set, gap):
    """([(temperature, VREF)] from -40 to 85 C, points nudged). gap is VREF less the middle of R_filt at the held
    point.

    Each temperature is solved in a run of its own from every node of the nearest temperature already solved,
    walking out from the corner's. From the held point's nodes alone, points 40 to 65 K away failed every
    method and took the 6 ms transient fallback, about 40 s each and 1.2 mV low behind R_filt, which the gap
    check lets through.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    starts = {corner: node_set}
    points = {}
    nudged = 0
    for celsius in sorted(CELSIUS, key=lambda value: (abs(value - corner), value)):
        nearest = min(starts, key=lambda value: (abs(value - celsius), value))
        for nudge in (0.0, *NUDGES):
            found = _solve(code, body, starts[nearest], celsius + nudge)
            if found is not None and _sound(found[0], found[1], gap):
                break
            nudged += 1
        else:
            vref = float("nan") if found is None else found[0]
            raise spice.SpiceError(f"the sweep with code {code} left the reference's range at {celsius:g} C "
                                   f"({vref:.4g} V) and 0.01 K either side, a false or off operating point")
        points[celsius] = found[0]
        starts[celsius] = found[2]
    return [(celsius, points[celsius]) for celsius in CELSIUS], nudged


def _solve(code, body, start, celsius):
    """(VREF, middle of R_filt, node set) at one temperature, or None if the run overflowed."""
    # At the default reltol of 1e-3 Newton stops within about a millivolt of VREF, and single points of the sweep
    # landed 0.1 to 0.4 mV off the curve, as large as the bow being measured.
    deck = "\n".join([
        f"* VREF with code {code} held, at {celsius:g} C", *body, start, ".control", "option reltol=1e-5",
        f"option temp = {celsius:g}", "op", "let vref_v = v(vref)", f"let middle = {FILTER_MIDDLE}",
        "echo sweep_point $&vref_v $&middle", "print all", ".endc", ".end"])
    log = run_or_overflow(deck, f"sweep{code}_{celsius:g}")
    if log is None:
        return None
    rows = re.findall(r"(?m)^sweep_point (\S+) (\S+)\s*$", log)
    if len(rows) != 1:
        raise spice.SpiceError(f"the sweep with code {code} printed no point at {celsius:g} C")
    return float(rows[0][0]), float(rows[0][1]), node_set(log)


def run_or_overflow(deck, name):
    """The run's log, or None when ngspice stopped on a number out of range inside a false point of res_xhigh_po.

    Any other error still raises.
    """
    try:
        return decks.run(deck, name)
    except spice.SpiceError as error:
        if re.search(r"Error: \S+, \S+ out of range for", str(error)):
            return None
        raise


def ideal_code(start, offset_mv=0.0, open_r3=False):
    """(code, {code: Held}): the code whose held operating point leaves the smallest |V(B) - V(A)|.

    V(B) - V(A) falls or rises by one step a code, so we walk from start toward its zero until it
    changes sign, and take the smaller side. Each code is run once.
    """
    found = dict(held([start], offset_mv=offset_mv, open_r3=open_r3))

    def step_toward_zero(code):
        # the direction that shrinks |V(B) - V(A)| is found from one neighbour
        neighbour = code + 1 if code < 31 else code - 1
        found.update(held([neighbour], offset_mv=offset_mv, open_r3=open_r3))
        falling = abs(found[neighbour].input_mv) < abs(found[code].input_mv)
        return (neighbour - code) if falling else (code - neighbour)

    direction = step_toward_zero(start)
    code = start
    for _ in range(32):
        following = code + direction
        if not 0 <= following <= 31:
            break
        if following not in found:
            found.update(held([following], offset_mv=offset_mv, open_r3=open_r3))
        if abs(found[following].input_mv) >= abs(found[code].input_mv):
            break
        code = following
    return code, found

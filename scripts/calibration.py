"""The trim search on the whole circuit, then DC runs with the chosen code held. Used by the command benches.

Both decks hold the same analog instances in the same order, so a mismatch sample draws the same devices in each.
"""

import os
import re
from collections import namedtuple

import decks
import spice
import waveform

ANALOG = ("xanalog vdd 0 vref vg vg cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ready trim0 trim1 trim2 trim3 trim4 "
          "asstrim_analog")
LOAD = "xadc 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6"
RELEASE = 2e-6
STOP = 40e-6
GUARD = 10e-9


def top():
    return decks.top_level(decks.folder())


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
    """The co-simulated calibration from power-up at the corner: its code, VG's worst droop in a hold, and the log."""
    deck = "\n".join([
        "* trim search at the corner", decks.header(), cells(offset_mv, open_r3), top(), ANALOG, LOAD,
        "xctrl vdd 0 clk en rst_n cmp pd cal srch half lclk rdy t0 t1 t2 t3 t4 ctrl",
        "vsupply vdd 0 pwl(0 0 1u {vdd})",
        f"vreset rstsrc 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 10e-9:g} {{vdd}})", "rreset rstsrc rst_n 200",
        "ren vdd en 10k",
        "vclock clksrc 0 pulse(0 {vdd} 37n 2n 2n 98n 200n)", "rclock clksrc clk 200",
        f".tran 10n {STOP:g}",
        ".control", "save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(ready) v(vref) v(vg) v(cal)", "run",
        *(f"meas tran level{bit} find v(trim{bit}) at={STOP - 20e-9:g}" for bit in range(5)),
        f"meas tran ready_level find v(ready) at={STOP - 20e-9:g}",
        "wrdata search.dat v(vg) v(cal)",
        ".endc", ".end"])
    log = decks.run(deck, "search")
    found = decks.values(log)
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


def held(codes, sweep=False, offset_mv=0.0, open_r3=False):
    """{code: Held} with each code held in the ready state: VREF, VREF_core and V(B) - V(A) at the corner, the
    sweep, how many of its points had to be nudged, and a .nodeset of every node of the point.

    res_xhigh_po lets Newton's method wander to kilovolts inside R_filt, where the kit's voltage coefficient
    makes the body negative, and accept that as converged, since vref is a node with no DC path beyond the
    filter. Every method of ngspice's tried (gmin, source stepping, tighter tolerances, a .dc continuation in
    temperature) lands on the same point at the same temperature, while 0.01 K away the true point is found.
    So each code is first solved at the corner from the partial node set, each temperature of the sweep then
    from every node of that first solution, and a point that is still false is solved again 0.01 K away, and
    last from every node of code 16's point.
    """
    corner = float(os.environ["SIGNOFF_TEMP"])
    results = {}
    for code in codes:
        body = [decks.header(), cells(offset_mv, open_r3), top(), decks.bench_file("idle_logic.sp"), ANALOG, LOAD,
                f"xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code={code}",
                "vsupply vdd 0 {vdd}", "ccmp cmp 0 5f"]
        log = None
        starts = [(NODESET, nudge) for nudge in (0.0, *NUDGES)]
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
        nodes = node_set(log)
        if code == MIDDLE:
            _middle_nodes[(offset_mv, open_r3)] = nodes
        gap = found["vref_v"] - found["middle"]
        curve, nudged = _sweep(code, body, nodes, gap) if sweep else (None, 0)
        results[code] = Held(found["vref_v"], found["vrefc_v"], found["input_mv"], curve, nudged, nodes)
    return results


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
    """([(temperature, VREF)] from -40 to 85 C, points nudged), one operating point each from the full node set.
    gap is VREF less the middle of R_filt at the held point."""
    points = _solve(code, body, node_set, {celsius: celsius for celsius in CELSIUS})
    if points is None:
        # one point overflowed and stopped the whole run, so each is solved on its own
        points = {}
        for celsius in CELSIUS:
            points.update(_solve(code, body, node_set, {celsius: celsius}) or {celsius: (float("nan"), float("nan"))})
    nudged = 0
    for nudge in NUDGES:
        wrong = [celsius for celsius, (vref, middle) in points.items() if not _sound(vref, middle, gap)]
        if not wrong:
            break
        nudged += len(wrong)
        for celsius in wrong:
            points.update(_solve(code, body, node_set, {celsius: celsius + nudge}) or {})
    wrong = [(celsius, vref) for celsius, (vref, middle) in points.items() if not _sound(vref, middle, gap)]
    if wrong:
        raise spice.SpiceError(f"the sweep with code {code} left the reference's range at {wrong[0][0]:g} C "
                               f"({wrong[0][1]:.4g} V) and 0.01 K either side, a false or off operating point")
    return [(celsius, points[celsius][0]) for celsius in CELSIUS], nudged


def _solve(code, body, node_set, temperatures):
    """{temperature: (VREF, middle of R_filt)}, each solved at its own, possibly nudged, temperature; None if the
    run overflowed."""
    names = list(temperatures)
    settings = [temperatures[name] for name in names]
    # The loop's vectors are made before any analysis, so that they stay visible from every plot. temps has
    # one spare element, because a vector of one is a scalar that cannot be indexed.
    # At the default reltol of 1e-3 Newton stops within about a millivolt of VREF, and single points of the sweep
    # landed 0.1 to 0.4 mV off the curve, as large as the bow being measured.
    deck = "\n".join([
        f"* VREF with code {code} held, over temperature", *body, node_set, ".control", "option reltol=1e-5",
        f"let temps = vector({len(settings) + 1})", *(f"let temps[{index}] = {value:g}" for index, value in enumerate(settings)),
        "let celsius = 0", "let now = 0", "let middle = 0", "let k = 0",
        f"while k < {len(names)}", "let celsius = temps[k]", "option temp = $&celsius", "op",
        "let now = v(vref)", f"let middle = {FILTER_MIDDLE}", "echo sweep_point $&k $&now $&middle",
        "let k = k + 1", "end", ".endc", ".end"])
    log = run_or_overflow(deck, f"sweep{code}")
    if log is None:
        return None
    rows = re.findall(r"(?m)^sweep_point (\S+) (\S+) (\S+)\s*$", log)
    if [int(float(index)) for index, _, _ in rows] != list(range(len(names))):
        raise spice.SpiceError(f"the sweep with code {code} gave {len(rows)} points, not the {len(names)} asked for")
    return {names[int(float(index))]: (float(vref), float(middle)) for index, vref, middle in rows}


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

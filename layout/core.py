#!/usr/bin/env python3
"""Bandgap core layout, the PNP array above one common-centroid row of res_xhigh_po units (core.py OUT.gds)."""

import os
import sys
from pathlib import Path

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PNP_GDS = Path(PDK_ROOT) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"
PNP_NAME = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# GDS layers of sky130A
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NPC = (95, 20)
PSDM = (94, 20)
URPM = (79, 20)
BOUNDARY = (235, 4)

# PNP array, 5 rows of 7 from the top, as in circuits/core.sp (D dummy)
ARRAY = [
    "D  D  D  D  D  D  D",
    "D  Q2 Q2 D  Q2 Q2 D",
    "D  D  QO Q1 Q3 D  D",
    "D  Q2 Q2 D  Q2 Q2 D",
    "D  D  D  D  D  D  D",
]
EMITTER = {"Q1": "a", "Q2": "e2", "QO": "eout", "Q3": "y", "D": "vss"}

# The kit cell is 6.7 um square with a tap ring 0.13 um in from its edge. A pitch of 6.44 um butts the rings of
# neighbours into one, because at 6.7 um they would stand 0.26 um apart, under the 0.27 um of difftap.3.
# The wells then sit exactly 1.27 um apart (nwell.2a).
PNP_SIZE = 6.7
PNP_PITCH = 6.44
PNP_CENTRE = 3.35                      # centre of the emitter's met1

# Resistor unit, res_xhigh_po w=2 l=20. Magic extracts l as the 66/13 marker's length (the body less 0.08 um at
# each end, plus the 0.16 um it adds back), so the marker is drawn 20 um long.
RES_W = 2.0
RES_L = 20.0
HEAD = 2.08                            # poly beyond the marker: 2.0 um slot and 0.08 um end cover (licon.1c)
RES_GAP = 0.48                         # poly.9 spacing between precision resistors
RES_PITCH = RES_W + RES_GAP
SLOT_W = 0.19
SLOT_X = (0.195, 0.905, 1.615)         # three slots across 2 um, 0.52 um apart

# Routing
TRACK_W = 0.34
TRACK_PITCH = 0.70
WIRE_W = 0.34
VIA = 0.15
MCON_SIZE = 0.17


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def vertical(cell, layer, x, y0, y1, width=WIRE_W):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=TRACK_W):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


# Row order

def row_order():
    """Group of each of the 86 units, left to right.

    Every group is mirrored about the centre of the row, except the two R3 of 15 units each: their odd unit
    takes one of the two centre places, so each R3 is off centre by 1/30 of a pitch.
    """
    counts = {"RF": 16, "R1": 6, "R2": 5, "R3A": 7, "R3B": 7}
    places = sum(counts.values())
    ideal = []
    for group, count in counts.items():
        ideal += [((index + 0.5) * places / count, group) for index in range(count)]
    half = [group for _, group in sorted(ideal)]
    right = ["R3B"] + half
    left = ["R3A"] + half
    return ["DUMMY"] + left[::-1] + right + ["DUMMY"]


def stage_nets(order):
    """(top net, bottom net) of each unit, with every node of a group on one side of the row."""
    centre = (len(order) - 1) / 2
    nets = [None] * len(order)
    by_group = {}
    for index, group in enumerate(order):
        by_group.setdefault(group, []).append(index)

    # series-parallel groups: stages in turn over mirrored pairs, from the centre out
    # b and e2 on the top side with the array's nets, so R1 starts there
    chains = {
        "R1": ["b", "r1m", "e2"],
        "R2": ["vrefc", "r2m1", "r2m2", "r2m3", "r2m4", "eout"],
        "R3A": ["y", "r3am1", "r3am2", "a"],
        "R3B": ["y", "r3bm1", "r3bm2", "b"],
    }
    for group, nodes in chains.items():
        units = sorted(by_group[group], key=lambda index: (abs(index - centre), index))
        stages = len(nodes) - 1
        room = [len(units) // stages] * stages
        slots = []
        if len(units) % 2:
            slots.append([units.pop(0)])
        slots += [units[index:index + 2] for index in range(0, len(units), 2)]
        for slot in slots:
            # a mirrored pair goes to the stage with most room; a pair that no stage has room for is split
            stage = max(range(stages), key=lambda index: (room[index], -index))
            if room[stage] < len(slot):
                split = [index for index in range(stages) if room[index] > 0]
                assignment = list(zip(split, slot))
            else:
                assignment = [(stage, unit) for unit in slot]
            for stage, unit in assignment:
                room[stage] -= 1
                low, high = nodes[stage], nodes[stage + 1]
                low_on_top = (stage % 2 == 0) == (group == "R1")
                nets[unit] = (low, high) if low_on_top else (high, low)

    # RF: one series chain in the order of the units, so each node joins two neighbours in the chain
    units = sorted(by_group["RF"])
    nodes = ["f"] + [f"rf{index}" for index in range(1, len(units))] + ["vss"]
    for step, unit in enumerate(units):
        low, high = nodes[step], nodes[step + 1]
        nets[unit] = (high, low) if step % 2 == 0 else (low, high)

    for unit in by_group["DUMMY"]:
        nets[unit] = ("vss", "vss")
    return nets


def check_counts(order, nets):
    """The unit counts and stage nets of circuits/core.sp."""
    expected = {
        ("b", "r1m"): 6, ("r1m", "e2"): 6,
        ("vrefc", "r2m1"): 2, ("r2m1", "r2m2"): 2, ("r2m2", "r2m3"): 2, ("r2m3", "r2m4"): 2, ("r2m4", "eout"): 2,
        ("y", "r3am1"): 5, ("r3am1", "r3am2"): 5, ("r3am2", "a"): 5,
        ("y", "r3bm1"): 5, ("r3bm1", "r3bm2"): 5, ("r3bm2", "b"): 5,
        ("vss", "vss"): 2,
    }
    found = {}
    for pair in nets:
        found[frozenset(pair)] = found.get(frozenset(pair), 0) + 1
    for pair, count in expected.items():
        if found.get(frozenset(pair), 0) != count:
            raise SystemExit(f"row: {pair} has {found.get(frozenset(pair), 0)} units, not {count}")
    if sum(1 for group in order if group == "RF") != 32:
        raise SystemExit("row: RF is not 32 units")


# Drawing

def resistor_unit(library):
    """One res_xhigh_po w=2 l=20 with a met1 pad on each head; the implants are drawn over the whole row."""
    cell = library.new_cell("xhigh_w2_l20")
    rect(cell, POLY, 0, -HEAD, RES_W, RES_L + HEAD)
    rect(cell, POLYRES, 0, 0, RES_W, RES_L)
    for low, high in ((-HEAD, 0.08), (RES_L - 0.08, RES_L + HEAD)):
        rect(cell, LI, 0, low, RES_W, high)
    for x in SLOT_X:
        rect(cell, LICON, x, -2.0, x + SLOT_W, 0)
        rect(cell, LICON, x, RES_L, x + SLOT_W, RES_L + 2.0)
    for y in (-HEAD / 2, RES_L + HEAD / 2):
        for x in (RES_W / 2 - 0.4, RES_W / 2, RES_W / 2 + 0.4):
            rect(cell, MCON, x - MCON_SIZE / 2, y - MCON_SIZE / 2, x + MCON_SIZE / 2, y + MCON_SIZE / 2)
        rect(cell, MET1, RES_W / 2 - 0.6, y - 0.2, RES_W / 2 + 0.6, y + 0.2)
    return cell


def pnp_ties(library, pnp, dummy):
    """The kit's PNP with its base ring tied to the collector ring in li, and for a dummy the emitter too."""
    cell = library.new_cell(f"pnp_tied_{'dummy' if dummy else 'active'}")
    cell.add(gdstk.Reference(pnp))
    middle_low, middle_high = PNP_CENTRE - 0.25, PNP_CENTRE + 0.25
    # base to collector on all four sides
    for low, high in ((0.45, 1.1), (PNP_SIZE - 1.1, PNP_SIZE - 0.45)):
        rect(cell, LI, middle_low, low, middle_high, high)
        rect(cell, LI, low, middle_low, high, middle_high)
    if dummy:
        rect(cell, LI, middle_low, 1.1, middle_high, 1.8)
    return cell


def draw(output):
    library = gdstk.Library("asstrim_core", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(PNP_GDS))
    pnp = next(cell for cell in kit.cells if cell.name == PNP_NAME)
    library.add(pnp)
    active = pnp_ties(library, pnp, dummy=False)
    dummy = pnp_ties(library, pnp, dummy=True)
    unit = resistor_unit(library)
    top = library.new_cell("core")

    # Resistor row
    order = row_order()
    nets = stage_nets(order)
    check_counts(order, nets)
    count = len(order)
    row_length = (count - 1) * RES_PITCH + RES_W
    centre = row_length / 2
    for index in range(count):
        top.add(gdstk.Reference(unit, (index * RES_PITCH, 0)))
    rect(top, NPC, -0.095, -HEAD - 0.095, row_length + 0.095, RES_L + HEAD + 0.095)
    rect(top, PSDM, -0.11, -HEAD - 0.11, row_length + 0.11, RES_L + HEAD + 0.11)
    rect(top, URPM, -0.2, -HEAD - 0.2, row_length + 0.2, RES_L + HEAD + 0.2)

    def unit_x(index):
        return index * RES_PITCH + RES_W / 2

    def gap_x(step):
        """A column between two units, counted from the centre of the row."""
        return centre + step * RES_PITCH

    # Tracks, from the row outwards
    top_tracks = ["rf_odd", "r2m1", "r2m3", "r3am1", "r3bm1", "b", "e2", "a", "eout", "vss"]
    bottom_tracks = ["rf_even", "r2m2", "r2m4", "r1m", "r3am2", "r3bm2", "vrefc", "y", "vss"]
    top_base = RES_L + HEAD + 0.9
    bottom_base = -HEAD - 0.9
    track_y = {}
    for index, net in enumerate(top_tracks):
        track_y[("top", net)] = top_base + index * TRACK_PITCH
    for index, net in enumerate(bottom_tracks):
        track_y[("bottom", net)] = bottom_base - index * TRACK_PITCH

    def track_of(side, net):
        if net.startswith("rf") or net == "f":
            return ("top", "rf_odd") if side == "top" else ("bottom", "rf_even")
        return (side, net)

    left_edge = -3.0
    vss_left = -1.2
    vss_right = row_length + 1.2
    right_edge = vss_right + 0.5

    # Unit stubs, and the span each track needs
    spans = {}
    pad_y = {"top": RES_L + HEAD / 2, "bottom": -HEAD / 2}
    for index, (top_net, bottom_net) in enumerate(nets):
        x = unit_x(index)
        for side, net in (("top", top_net), ("bottom", bottom_net)):
            is_rf_end = order[index] == "RF" and net == "vss"
            key = ("bottom", "rf_even") if is_rf_end else track_of(side, net)
            y = track_y[key]
            vertical(top, MET1, x, min(pad_y[side], y), max(pad_y[side], y))
            rect(top, MET1, x - WIRE_W / 2, y - 0.17, x + WIRE_W / 2, y + 0.17)
            via1(top, x, y)
            spans.setdefault((key, net), []).append(x)

    # External taps on the tracks: ports, the array and the vss joins
    array_lines = {"a": gap_x(-1), "eout": gap_x(-4), "y": gap_x(4), "e2": [gap_x(-5), gap_x(5)],
                   "vss": [gap_x(-7), gap_x(7)]}
    for net in ("a", "eout"):
        spans[(("top", net), net)].append(array_lines[net])
    for x in array_lines["e2"]:
        spans[(("top", "e2"), "e2")].append(x)
    for x in array_lines["vss"]:
        spans[(("top", "vss"), "vss")].append(x)
    spans[(("bottom", "y"), "y")].append(array_lines["y"])
    for side in ("top", "bottom"):
        spans[((side, "vss"), "vss")] += [vss_left, vss_right]
    spans[(("bottom", "rf_even"), "vss")].append(vss_right)
    spans[(("bottom", "rf_even"), "f")].append(left_edge)
    for net in ("a", "b"):
        spans[(("top", net), net)].append(left_edge)
    for net in ("vrefc", "y"):
        spans[(("bottom", net), net)].append(left_edge)
    spans[(("bottom", "vss"), "vss")].append(left_edge)

    for (key, net), xs in spans.items():
        horizontal(top, MET2, track_y[key], min(xs) - 0.17, max(xs) + 0.17)

    # vss joins beyond the dummies
    for x in (vss_left, vss_right):
        low, high = track_y[("bottom", "vss")], track_y[("top", "vss")]
        vertical(top, MET1, x, low - 0.17, high + 0.17)
        via1(top, x, low)
        via1(top, x, high)
    via1(top, vss_right, track_y[("bottom", "rf_even")])

    # PNP array, centred over the row
    array_width = 6 * PNP_PITCH + PNP_SIZE
    array_x = centre - array_width / 2
    array_y = track_y[("top", "vss")] + 2.6
    rows = [line.split() for line in ARRAY]
    for row_from_top, line in enumerate(rows):
        row = len(rows) - 1 - row_from_top
        for column, name in enumerate(line):
            origin = (array_x + column * PNP_PITCH, array_y + row * PNP_PITCH)
            top.add(gdstk.Reference(dummy if name == "D" else active, origin))

    def pad_centre(row_from_top, column):
        row = len(rows) - 1 - row_from_top
        return array_x + column * PNP_PITCH + PNP_CENTRE, array_y + row * PNP_PITCH + PNP_CENTRE

    track_top = {net: track_y[("top", net)] for net in top_tracks}

    # e2: a met2 strap along each Q2 row, joined by two met2 drops that turn to met1 under the array
    q2_rows = sorted({r for r, line in enumerate(rows) for name in line if name == "Q2"})
    q2_columns = sorted({c for line in rows for c, name in enumerate(line) if name == "Q2"})
    strap_xs = [pad_centre(0, c)[0] for c in q2_columns] + array_lines["e2"]
    strap_ys = []
    for r in q2_rows:
        y = pad_centre(r, 0)[1]
        strap_ys.append(y)
        horizontal(top, MET2, y, min(strap_xs) - 0.25, max(strap_xs) + 0.25, width=0.5)
        for c, name in enumerate(rows[r]):
            if name == "Q2":
                via1(top, pad_centre(r, c)[0], y)
    turn_y = array_y - 1.2
    for x in array_lines["e2"]:
        vertical(top, MET2, x, turn_y - 0.17, max(strap_ys), width=0.5)
        via1(top, x, turn_y)
        vertical(top, MET1, x, track_top["e2"] - 0.17, turn_y + 0.17)
        via1(top, x, track_top["e2"])

    # Q1, Q_out and Q3: met1 from the pad to a column between the pads, then down
    middle = next(r for r, line in enumerate(rows) if "Q1" in line)
    for name, line_x, end_y in (("Q1", array_lines["a"], track_top["a"]),
                                ("QO", array_lines["eout"], track_top["eout"]),
                                ("Q3", array_lines["y"], track_y[("bottom", "y")])):
        column = rows[middle].index(name)
        x, y = pad_centre(middle, column)
        horizontal(top, MET1, y, min(x, line_x) - WIRE_W / 2, max(x, line_x) + WIRE_W / 2, width=0.5)
        vertical(top, MET1, line_x, end_y - 0.17, y + 0.25)
        via1(top, line_x, end_y)

    # vss from the collector rings along the array's lower edge
    ring_y = array_y + 0.38
    for x in array_lines["vss"]:
        for dx in (-0.2, 0.2):
            rect(top, MCON, x + dx - MCON_SIZE / 2, ring_y - MCON_SIZE / 2, x + dx + MCON_SIZE / 2,
                 ring_y + MCON_SIZE / 2)
        rect(top, MET1, x - 0.35, ring_y - 0.2, x + 0.35, ring_y + 0.2)
        vertical(top, MET1, x, track_top["vss"] - 0.17, ring_y)
        via1(top, x, track_top["vss"])

    # Port labels at the left ends of their tracks
    ports = {"a": ("top", "a"), "b": ("top", "b"), "vrefc": ("bottom", "vrefc"), "y": ("bottom", "y"),
             "f": ("bottom", "rf_even"), "vss": ("bottom", "vss")}
    for net, key in ports.items():
        y = track_y[key]
        rect(top, MET2_PIN, left_edge - 0.17, y - TRACK_W / 2, left_edge + 0.6, y + TRACK_W / 2)
        top.add(gdstk.Label(net, (left_edge + 0.3, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    x0, y0 = left_edge - 0.5, track_y[("bottom", "vss")] - 0.7
    x1, y1 = right_edge, array_y + 4 * PNP_PITCH + PNP_SIZE + 0.5
    rect(top, BOUNDARY, x0, y0, x1, y1)

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2, {count} resistor units")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")

"""Output noise at 10 kHz, with the thermal noise of every res_xhigh_po body, which the kit's model leaves out.

Each resistor instance gets a plain resistor of its own value in parallel, which brings 4kT/R of noise
current, and a noiseless VCCS of minus that conductance, which takes the conductance away again. One
.noise run then carries every body's noise through its own transfer to vref, and its summary gives
each contribution.
"""

import math
import re
import sys
from collections import defaultdict

import calibration
import decks

RESISTOR = "sky130_fd_pr__res_xhigh_po"
FREQUENCY = 1e4
ADDED = "rbody_"
# Points a decade, first and last frequency of the spectrum written to noise.dat
SPECTRUM = (10, 1, 1e6)
CONTRIBUTION = re.compile(r"(?m)^onoise_(\S+?)\s*=\s*(\S+)\s*$")


class NoiseError(ValueError):
    pass


def instances(netlist):
    """[(block, element, node0, node1, w, l)] of every res_xhigh_po in the leaf cells."""
    found, block = [], None
    for line in netlist.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words[0].lower() == ".ends":
            block = None
        elif block and len(words) >= 5 and words[4].lower() == RESISTOR:
            sizes = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", line))
            if "w" not in sizes or "l" not in sizes:
                raise NoiseError(f"the resistor {words[0]} of {block} has no size: {line.strip()}")
            found.append((block, words[0].lower(), words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found


def with_body_noise(netlist, found, ohms):
    """The netlist with a noisy resistor and a cancelling VCCS beside each resistor instance.

    A unit with both ends on one node carries no current and makes no noise, so it gets nothing.
    """
    chosen = {(block, element): (w, l) for block, element, _, _, w, l in found}
    lines, block = [], None
    for line in netlist.split("\n"):
        words = line.split()
        lines.append(line)
        if words and words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words and (block, words[0].lower()) in chosen and words[1] != words[2]:
            value = ohms[chosen[(block, words[0].lower())]]
            name = words[0].lower()
            lines += [f"{ADDED}{name} {words[1]} {words[2]} {value:.6g}",
                      f"gbody_{name} {words[1]} {words[2]} {words[1]} {words[2]} {-1 / value:.6g}"]
    return "\n".join(lines)


def contributions(log):
    """{generator: V/rtHz} from ngspice's noise summary, less the split into thermal and flicker parts."""
    found = {}
    for name, word in CONTRIBUTION.findall(log):
        if name.endswith(("_thermal", "_1overf")) or name in ("spectrum",):
            continue
        try:
            value = float(word)
        except ValueError:
            raise NoiseError(f"the contribution of {name} reads {word!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"the contribution of {name} is {value}")
        found[name] = value
    return found


def summary(total, parts):
    """(devices alone, {block_resistor: added V/rtHz}) from the output noise and each generator's part of it."""
    if not (math.isfinite(total) and total > 0):
        raise NoiseError(f"the output noise {total} is not a density")
    groups = defaultdict(float)
    for name, volts in parts.items():
        path = name.split(".")
        if path[-1].startswith(ADDED):
            element = re.sub(r"_?\d+$", "", path[-1][len(ADDED):])
            groups[f"{path[-2][1:]}_{element}"] += volts ** 2
    added = sum(groups.values())
    if added > total ** 2 * (1 + 1e-6):
        raise NoiseError("the added resistor noise exceeds the whole output noise")
    return math.sqrt(max(total ** 2 - added, 0.0)), {name: math.sqrt(power) for name, power in sorted(groups.items())}


def unit_ohms(kinds):
    """{(w, l): ohms} of a lone unit of each size at this corner, at 0.1 V."""
    lines = ["* lone res_xhigh_po units", decks.header()]
    for index, (w, l) in enumerate(kinds):
        lines += [f"vunit{index} unit{index} 0 0.1", f"xunit{index} unit{index} 0 0 {RESISTOR} w={w:g} l={l:g}"]
    lines += [".control", "op", *(f"print 0.1/abs(i(vunit{index}))" for index in range(len(kinds))), ".endc", ".end"]
    log = decks.run("\n".join(lines) + "\n", "units")
    values = re.findall(r"(?m)^0\.1/abs\(i\(vunit(\d+)\)\)\s*=\s*(\S+)", log)
    if len(values) != len(kinds):
        raise NoiseError(f"the unit run printed {len(values)} resistances, not {len(kinds)}")
    return {kinds[int(index)]: float(value) for index, value in values}


def main():
    found = instances(decks.cells())
    if not found:
        raise NoiseError("the cells hold no res_xhigh_po, so there is nothing to add")
    ohms = unit_ohms(sorted({(w, l) for *_, w, l in found}))
    deck = "\n".join([
        "* noise at 10 kHz with every res_xhigh_po body", decks.header(), with_body_noise(decks.cells(), found, ohms),
        decks.top_level(decks.folder()), decks.bench_file("idle_logic.sp"),
        "vsupply vdd 0 {vdd}",
        calibration.ANALOG, calibration.LOAD,
        "xlogic vdd 0 pd cal srch half lclk rdy t0 t1 t2 t3 t4 idle_logic code=16",
        "ccmp cmp 0 5f",
        # .noise needs an input source; this one is tied to nothing but its own resistor.
        "vnoise_in nin 0 dc 0 ac 1", "rnoise_in nin 0 1k",
        calibration.NODESET,
        ".control", "op", "let vref_op = v(vref)", "let filter_gap = abs(v(xanalog.vfilt) - v(xanalog.vrefc))",
        "print vref_op filter_gap",
        f"noise v(vref) vnoise_in dec 1 {FREQUENCY:g} {FREQUENCY:g} 1", "setplot noise1", "print all",
        # The spectrum for the datasheet comes from a second run and prints nothing. Its spectral plot is noise2,
        # because the current plot after it is the integrated one.
        f"noise v(vref) vnoise_in dec {SPECTRUM[0]} {SPECTRUM[1]:g} {SPECTRUM[2]:g}", "setplot noise2",
        "wrdata noise.dat onoise_spectrum",
        ".endc", ".end"])
    log = decks.run(deck + "\n", "noise")
    point = decks.values(log)
    if "vref_op" not in point or "filter_gap" not in point:
        raise NoiseError("the noise run printed no operating point")
    if not (calibration.PLAUSIBLE[0] < point["vref_op"] < calibration.PLAUSIBLE[1] and point["filter_gap"] < 0.02):
        raise NoiseError(f"the operating point is false or off (VREF {point['vref_op']:.4g} V, filter "
                         f"{point['filter_gap'] * 1e3:.3g} mV from VREF_core), so its noise is no figure")
    parts = contributions(log)
    match = re.search(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)
    if not match or not parts:
        raise NoiseError("the noise run printed no output noise or no contributions")
    total = float(match[1])
    devices, added = summary(total, parts)
    for name, volts in added.items():
        print(f"noise_{name}_nv = {volts * 1e9:.5g}")
    print(f"noise_devices_nv = {devices * 1e9:.5g}")
    print(f"vn_10k = {total * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Fit the Verilog-A model of VREF from block runs at the corner, then compare it with the circuit over temperature."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import bandgap
import calibration
import decks
import spice

MIDDLE = calibration.MIDDLE
# Codes held beside 16 for the trim step and the gain. Codes near the ends put VREF on the start-up injector's
# trip at ss_cold with no offset forced, so the step is taken over eight codes and the model extends it.
TRIM_CODES = (12, 20)
SUPPLY_RANGE = (1.62, 1.98)
SUPPLY_DELTA = 0.04
T0 = 27.0 + bandgap.KELVIN

# Core nodes of a held point, by the names that 'print all' gives them
NODES = {"eout": "xanalog.xcore.eout", "a": "xanalog.a", "b": "xanalog.b", "y": "xanalog.y",
         "vrefc": "xanalog.vrefc", "vref": "vref"}

# Parameters of the model card, in the order printed
PARAMETERS = ("tnom", "vg0", "eta", "veb_out0", "m_out", "veb1_0", "veb3_0", "m", "ratio", "density", "w",
              "gain", "gain_tc1", "gain_tc2", "offset", "offset_tc1", "offset_tc2", "step", "step_tc1", "step_tc2",
              "buffer", "psr", "vdd0")


class ModelError(spice.SpiceError):
    pass


def node_values(node_set):
    """{node: volts} of a '.nodeset v(name)=value ...' line."""
    found = {name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", node_set)}
    if not found:
        raise ModelError("the node set holds no node voltages")
    return found


def core_point(values, where):
    """The core's node voltages of one operating point, by the short names of NODES."""
    missing = [node for node in NODES.values() if node not in values]
    if missing:
        raise ModelError(f"{where} gave no {', '.join(missing)}")
    point = {short: values[node] for short, node in NODES.items()}
    if not all(math.isfinite(value) for value in point.values()):
        raise ModelError(f"{where} gave a node voltage that is not a number")
    return point


def sweep_logs(folder, code, curve):
    """{temperature: log} of a held sweep, from the logs that the sweep left in folder.

    A temperature that was solved again 0.01 K away leaves two logs, so the one kept is the log whose VREF is the
    curve's own value.
    """
    logs = {}
    for celsius, vref in curve:
        for nudge in (0.0, *calibration.NUDGES):
            path = Path(folder) / f"sweep{code}_{celsius + nudge:g}.log"
            if not path.exists():
                continue
            log = path.read_text()
            rows = re.findall(r"(?m)^sweep_point (\S+) (\S+)\s*$", log)
            if len(rows) == 1 and float(rows[0][0]) == vref:
                logs[celsius] = log
                break
        else:
            raise ModelError(f"no log of the sweep with code {code} holds its point at {celsius:g} C")
    return logs


def trim_fit(codes, inputs, vrefs, reference=16):
    """(offset, step, gain) from held codes: V(B) - V(A) = offset - code step, and VREF's slope against it.

    The DAC's steps are not all equal (0.608 and 0.655 mV either side of code 16 at tt), so the mean step is taken
    over the codes and the line is put through the reference code's own point, where the model is compared.
    """
    if len(codes) != len(inputs) or len(codes) != len(vrefs) or len(set(codes)) < 2 or reference not in codes:
        raise ModelError(f"the trim fit needs code {reference} and one more, each with one input difference and one VREF")
    numbers = np.asarray([*inputs, *vrefs], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise ModelError("the trim fit was given a value that is not a number")
    slope, _ = np.polyfit(np.asarray(codes, dtype=float), np.asarray(inputs, dtype=float), 1)
    if slope >= 0:
        raise ModelError(f"the input difference rises with the code ({slope * 1e3:.4g} mV a code), so the trim "
                         "moves the wrong way")
    gain, _ = np.polyfit(np.asarray(inputs, dtype=float), np.asarray(vrefs, dtype=float), 1)
    offset = inputs[codes.index(reference)] - reference * slope
    return float(offset), float(-slope), float(gain)


def input_slopes(held_points):
    """d(node)/d(V(B) - V(A)) of each core node, from the held codes at the corner."""
    inputs = np.asarray([point["b"] - point["a"] for point in held_points])
    return {name: float(np.polyfit(inputs, [point[name] for point in held_points], 1)[0]) for name in NODES}


def core_fit(celsius, points, slopes):
    """Junction and weight parameters of the core with no input difference.

    Each node of the sweep is first taken back to V(B) = V(A) along its slope from the held codes, so that the
    offset term alone carries the OTA's share. Q1's current is PTAT, so its excess is eta - 1.
    """
    if len(celsius) != len(points):
        raise ModelError("the sweep has not one point for each temperature")
    inputs = np.asarray([point["b"] - point["a"] for point in points])
    node = {name: np.asarray([point[name] for point in points]) - slopes[name] * inputs for name in NODES}
    vg0, out_excess, veb_out0 = bandgap.junction_fit(celsius, node["eout"])
    _, core_excess, veb1_0 = bandgap.junction_fit(celsius, node["a"])
    eta = core_excess + 1

    # VEB1 - VEB3 = (VEB1_0 - VEB3_0) x + (1 - m) VT0 x ln x
    kelvin = np.asarray(celsius, dtype=float) + bandgap.KELVIN
    x = kelvin / T0
    vt0 = bandgap.BOLTZMANN_OVER_Q * T0
    difference = node["a"] - node["y"]
    (spread, one_minus_m), *_ = np.linalg.lstsq(np.column_stack([x, vt0 * x * np.log(x)]), difference, rcond=None)

    # VREF_core - VEB_out = (R2/R1) VT ln 8 + W (VEB1 - VEB3)
    drop = node["vrefc"] - node["eout"]
    ptat = bandgap.BOLTZMANN_OVER_Q * kelvin * math.log(bandgap.DENSITY)
    (ratio, weight), *_ = np.linalg.lstsq(np.column_stack([ptat, difference]), drop, rcond=None)
    return {"tnom": T0, "vg0": vg0, "eta": eta, "veb_out0": veb_out0, "m_out": eta - out_excess,
            "veb1_0": veb1_0, "veb3_0": veb1_0 - spread, "m": 1 - one_minus_m, "ratio": ratio,
            "density": bandgap.DENSITY, "w": weight}


def card(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"the model card lacks {', '.join(missing)}")
    return ".model bandgap asstrim " + " ".join(f"{name}={parameters[name]:.10g}" for name in PARAMETERS)


def model_curve(parameters, code, vdd, name="model"):
    """[(temperature, VREF)] of the model from -40 to 85 C, run in ngspice with the compiled model."""
    deck = "\n".join([f"* asstrim model at code {code}", f"vsupply vdd 0 {vdd:g}", f"nbg vref vdd 0 bandgap code={code}",
                      card(parameters), ".control", "dc temp -40 85 5", f"wrdata {name}.dat v(vref)", ".endc", ".end"])
    decks.run(deck, name)
    columns = spice.read_table(decks.folder() / f"{name}.dat")
    celsius = [round(value, 6) for value in columns[0]]
    if celsius != [float(value) for value in calibration.CELSIUS]:
        raise ModelError(f"the model's sweep gave {len(celsius)} temperatures, not the {len(calibration.CELSIUS)} asked for")
    return list(zip(celsius, columns[1]))


def worst_error_mv(model, circuit):
    """Largest |model - circuit| over the circuit's temperatures, in mV."""
    if not circuit:
        raise ModelError("the circuit's curve is empty")
    found = dict(model)
    missing = [celsius for celsius, _ in circuit if celsius not in found]
    if missing:
        raise ModelError(f"the model has no value at {', '.join(f'{value:g}' for value in missing)} C")
    errors = [abs(found[celsius] - vref) for celsius, vref in circuit]
    if not all(math.isfinite(error) for error in errors):
        raise ModelError("the model or the circuit gave a value that is not a number")
    return max(errors) * 1e3


def held_point(code, celsius, start, vdd=None):
    """(VREF, V(B) - V(A)) with the code held at one temperature and supply, solved from a node set of a nearby point."""
    supply = [f"alterparam vdd={vdd:g}", "reset"] if vdd is not None else []
    where = f"code {code} at {celsius:g} C" + (f" and {vdd:g} V" if vdd is not None else "")
    for nudge in (0.0, *calibration.NUDGES):
        name = f"code{code}_{celsius + nudge:g}" + (f"_{vdd:g}v" if vdd is not None else "")
        deck = "\n".join([f"* VREF with {where} held", *calibration.held_body(code), calibration.OPTIONS, start, ".control",
                          *supply, f"option temp = {celsius + nudge:g}", "op", "let vref_v = v(vref)",
                          f"let middle = {calibration.FILTER_MIDDLE}", "let input_v = v(xanalog.b) - v(xanalog.a)",
                          "print vref_v middle input_v", "print all", ".endc", ".end"])
        log = calibration.run_or_overflow(deck, name)
        if log is not None and "Transient op started" in log:
            # The 6 ms fallback stops about a millivolt short behind R_filt; Newton from its nodes finishes it
            log = calibration.run_or_overflow(deck.replace(start, calibration.node_set(log)), name + "_again")
        if log is None:
            continue
        found = decks.values(log)
        if any(key not in found for key in ("vref_v", "middle", "input_v")):
            raise ModelError(f"the run with {where} printed no VREF or input difference")
        if "Transient op started" not in log and calibration._sound(found["vref_v"], found["middle"]):
            return found["vref_v"], found["input_v"]
    raise ModelError(f"no sound operating point with {where}, nor 0.01 K either side")


def supply_points(start, vdd, celsius):
    """[(supply, VREF)] with code 16 held SUPPLY_DELTA either side of the corner's supply, kept within the
    specification's range.

    An operating point at the far end of the range, solved from the corner's nodes, took the 6 ms transient
    fallback (27 s at tt, 1.62 V), and a DC sweep of the supply lost convergence on the way, so the slope is taken
    near the corner and the model carries it over the range.
    """
    supplies = sorted({max(SUPPLY_RANGE[0], vdd - SUPPLY_DELTA), min(SUPPLY_RANGE[1], vdd + SUPPLY_DELTA)})
    if len(supplies) < 2:
        raise ModelError("the supply range has no width")
    return [(supply, held_point(MIDDLE, celsius, start, supply)[0]) for supply in supplies]


def drift(celsius, values):
    """(value at T0, tc1, tc2) of a quadratic in T - T0, relative to the value at T0."""
    coefficients = np.polyfit(np.asarray(celsius, dtype=float) + bandgap.KELVIN - T0, values, 2)
    value = coefficients[2]
    if value == 0:
        raise ModelError("a drifting parameter is zero at T0, so it has no relative coefficients")
    return float(value), float(coefficients[1] / value), float(coefficients[0] / value)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = float(os.environ["SIGNOFF_TEMP"])

    # circuit: code 16 held over temperature, then the trim codes at the corner
    held = calibration.held([MIDDLE], sweep=True)[MIDDLE]
    trims = calibration.held(list(TRIM_CODES))
    codes = [MIDDLE, *TRIM_CODES]
    points = {MIDDLE: held, **trims}
    corner_points = [core_point(node_values(points[code].nodes), f"the held point of code {code}") for code in codes]
    logs = sweep_logs(decks.folder(), MIDDLE, held.curve)
    celsius = [value for value, _ in held.curve]
    sweep = [core_point(node_values(calibration.node_set(logs[value])), f"the sweep at {value:g} C")
             for value in celsius]

    # trim codes at two more temperatures, each solved from the sweep's point there
    trim_temperatures = sorted({celsius[0], celsius[-1], corner})
    if len(trim_temperatures) < 3:
        trim_temperatures = sorted({*trim_temperatures, 25.0})
    steps, gains = [], []
    for temperature in trim_temperatures:
        if temperature == corner:
            inputs = [points[code].input_mv * 1e-3 for code in codes]
            found = trim_fit(codes, inputs, [points[code].vref for code in codes])
            line_error = max(abs(input_v - (found[0] - code * found[1])) for code, input_v in zip(codes, inputs))
        else:
            start = calibration._analog_nodes(calibration.node_set(logs[temperature]))
            middle = dict(zip(celsius, [point["b"] - point["a"] for point in sweep]))[temperature]
            others = [held_point(code, temperature, start) for code in TRIM_CODES]
            found = trim_fit(codes, [middle, *(input_v for _, input_v in others)],
                             [dict(held.curve)[temperature], *(vref for vref, _ in others)])
        steps.append(found[1])
        gains.append(found[2])
    step, step_tc1, step_tc2 = drift(trim_temperatures, steps)
    gain, gain_tc1, gain_tc2 = drift(trim_temperatures, gains)

    # offset over temperature, from code 16's input difference
    dt = np.asarray(celsius) + bandgap.KELVIN - T0
    step_t = step * (1 + step_tc1 * dt + step_tc2 * dt ** 2)
    inputs = np.asarray([point["b"] - point["a"] for point in sweep])
    offset_t = inputs + MIDDLE * step_t
    offset_tc2, offset_tc1, offset = (float(value) for value in np.polyfit(dt, offset_t, 2))

    # junctions and weights
    parameters = core_fit(celsius, sweep, input_slopes(corner_points))

    # supply
    supply = supply_points(held.nodes, vdd, corner)
    psr = float(np.polyfit([value for value, _ in supply], [vref for _, vref in supply], 1)[0])

    middle = corner_points[0]
    parameters |= {"gain": gain, "gain_tc1": gain_tc1, "gain_tc2": gain_tc2,
                   "offset": offset, "offset_tc1": offset_tc1, "offset_tc2": offset_tc2,
                   "step": step, "step_tc1": step_tc1, "step_tc2": step_tc2,
                   "psr": psr, "vdd0": vdd, "buffer": middle["vref"] - middle["vrefc"]}

    model = model_curve(parameters, MIDDLE, vdd)
    error = worst_error_mv(model, held.curve)
    (decks.folder() / "model_card.inc").write_text(card(parameters) + "\n")

    print(f"err_mv = {error:.4g}")
    print(f"vref_circuit_v = {held.vref:.7g}")
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.7g}")
    print(f"step_uv = {step * 1e6:.5g}")
    print(f"psr_mv_per_v = {psr * 1e3:.5g}")
    print(f"trim_line_error_uv = {line_error * 1e6:.4g}")
    for (value, circuit), (_, modelled) in zip(held.curve, model):
        print(f"# {value:5.0f} C  circuit {circuit:.6f} V  model {modelled:.6f} V  {1e3 * (modelled - circuit):+.3f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, bandgap.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

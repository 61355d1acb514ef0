import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bandgap  # noqa: E402
import calibration  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402
import spice  # noqa: E402

CELSIUS = [float(value) for value in calibration.CELSIUS]
KNOWN = {"tnom": model.T0, "vg0": 1.1105, "eta": 5.42, "veb_out0": 0.7346, "m_out": 1.06, "veb1_0": 0.7342,
         "veb3_0": 0.7320, "m": 0.37, "ratio": 7.55, "density": 8.0, "w": 4.52, "gain": 15.2,
         "gain_tc1": -3e-4, "gain_tc2": 1e-6, "offset": 10.1e-3, "offset_tc1": -5e-7, "offset_tc2": 3.5e-8,
         "step": 0.632e-3, "step_tc1": -9e-5, "step_tc2": 3e-6, "buffer": -8e-6, "psr": 3e-4, "vdd0": 1.8}


def equations(parameters, celsius, code=16, vdd=1.8):
    """The model's equations, written out again here as the known answer for the compiled model."""
    kelvin = np.asarray(celsius, dtype=float) + bandgap.KELVIN
    tnom = parameters["tnom"]
    x, dt = kelvin / tnom, kelvin - tnom
    vt0 = bandgap.BOLTZMANN_OVER_Q * tnom

    def junction(veb0, excess):
        return parameters["vg0"] - (parameters["vg0"] - veb0) * x - excess * vt0 * x * np.log(x)

    core = (junction(parameters["veb_out0"], parameters["eta"] - parameters["m_out"])
            + parameters["ratio"] * bandgap.BOLTZMANN_OVER_Q * kelvin * math.log(parameters["density"])
            + parameters["w"] * (junction(parameters["veb1_0"], parameters["eta"] - 1)
                                 - junction(parameters["veb3_0"], parameters["eta"] - parameters["m"])))
    gain = parameters["gain"] * (1 + parameters["gain_tc1"] * dt + parameters["gain_tc2"] * dt ** 2)
    step = parameters["step"] * (1 + parameters["step_tc1"] * dt + parameters["step_tc2"] * dt ** 2)
    offset = parameters["offset"] + parameters["offset_tc1"] * dt + parameters["offset_tc2"] * dt ** 2
    return core + gain * (offset - code * step) + parameters["buffer"] + parameters["psr"] * (vdd - parameters["vdd0"])


def synthetic_sweep(parameters, inputs=None, slopes=None):
    """Core points of a sweep whose junctions follow the known parameters, moved by an input difference."""
    kelvin = np.asarray(CELSIUS) + bandgap.KELVIN
    x = kelvin / model.T0
    vt0 = bandgap.BOLTZMANN_OVER_Q * model.T0

    def junction(veb0, excess):
        return parameters["vg0"] - (parameters["vg0"] - veb0) * x - excess * vt0 * x * np.log(x)

    eout = junction(parameters["veb_out0"], parameters["eta"] - parameters["m_out"])
    a = junction(parameters["veb1_0"], parameters["eta"] - 1)
    y = junction(parameters["veb3_0"], parameters["eta"] - parameters["m"])
    vrefc = eout + parameters["ratio"] * bandgap.BOLTZMANN_OVER_Q * kelvin * math.log(8) + parameters["w"] * (a - y)
    inputs = np.zeros(len(CELSIUS)) if inputs is None else np.asarray(inputs)
    slopes = slopes or {name: 0.0 for name in model.NODES}
    base = {"eout": eout, "a": a, "b": a, "y": y, "vrefc": vrefc, "vref": vrefc + parameters["buffer"]}
    points = []
    for index, input_v in enumerate(inputs):
        point = {name: float(base[name][index] + slopes[name] * input_v) for name in model.NODES}
        point["b"] += input_v
        points.append(point)
    return points


# Junction and weight fit

def test_core_fit_recovers_known_junctions():
    found = model.core_fit(CELSIUS, synthetic_sweep(KNOWN), {name: 0.0 for name in model.NODES})
    for name in ("vg0", "eta", "veb_out0", "m_out", "veb1_0", "veb3_0", "m", "ratio", "w"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("m", [0.0, 0.5])
def test_core_fit_tells_m_apart(m):
    found = model.core_fit(CELSIUS, synthetic_sweep(KNOWN | {"m": m}), {name: 0.0 for name in model.NODES})
    assert found["m"] == pytest.approx(m, abs=1e-6)


def test_core_fit_takes_the_input_difference_out():
    slopes = {"eout": 0.3, "a": 0.4, "b": 0.4, "y": 0.2, "vrefc": 14.0, "vref": 14.0}
    inputs = np.linspace(-0.05e-3, 0.02e-3, len(CELSIUS))
    found = model.core_fit(CELSIUS, synthetic_sweep(KNOWN, inputs, slopes), slopes)
    assert found["ratio"] == pytest.approx(KNOWN["ratio"], rel=1e-6)
    assert found["w"] == pytest.approx(KNOWN["w"], rel=1e-6)
    assert found["eta"] == pytest.approx(KNOWN["eta"], rel=1e-6)


def test_core_fit_refuses_a_short_sweep():
    with pytest.raises(model.ModelError):
        model.core_fit(CELSIUS, synthetic_sweep(KNOWN)[:-1], {name: 0.0 for name in model.NODES})


def test_core_fit_refuses_a_garbled_point():
    points = synthetic_sweep(KNOWN)
    points[3]["eout"] = float("nan")
    with pytest.raises(bandgap.FitError):
        model.core_fit(CELSIUS, points, {name: 0.0 for name in model.NODES})


def test_input_slopes():
    points = [{name: 0.7 + 2.0 * input_v for name in model.NODES} for input_v in (0.0, 2e-3, -2e-3)]
    for point, input_v in zip(points, (0.0, 2e-3, -2e-3)):
        point["b"] = point["a"] + input_v
    slopes = model.input_slopes(points)
    assert slopes["eout"] == pytest.approx(2.0)
    assert slopes["b"] == pytest.approx(3.0)


# Trim and drift

def test_trim_fit_known_answer():
    offset, step, gain = 10e-3, 0.63e-3, 15.0
    codes = [16, 12, 20]
    inputs = [offset - code * step for code in codes]
    vrefs = [1.15 + gain * (value - inputs[0]) for value in inputs]
    assert model.trim_fit(codes, inputs, vrefs) == pytest.approx((offset, step, gain))


def test_trim_fit_keeps_code_16_exact():
    # unequal steps either side of 16, as the DAC gives
    codes, inputs = [16, 12, 20], [-0.0195e-3, 2.4125e-3, -2.6409e-3]
    offset, step, _ = model.trim_fit(codes, inputs, [1.1503, 1.1867, 1.1098])
    assert offset - 16 * step == pytest.approx(inputs[0], abs=1e-12)
    assert step == pytest.approx((inputs[1] - inputs[2]) / 8, rel=1e-9)


def test_trim_fit_refuses_a_trim_that_moves_the_wrong_way():
    with pytest.raises(model.ModelError):
        model.trim_fit([16, 12, 20], [0.0, -2.5e-3, 2.5e-3], [1.15, 1.11, 1.19])


@pytest.mark.parametrize("codes, inputs, vrefs", [
    ([12, 20], [2.5e-3, -2.5e-3], [1.19, 1.11]),
    ([16, 12], [0.0], [1.15, 1.19]),
    ([16, 12, 20], [0.0, float("nan"), -2.5e-3], [1.15, 1.19, 1.11]),
])
def test_trim_fit_refuses_missing_or_garbled_points(codes, inputs, vrefs):
    with pytest.raises(model.ModelError):
        model.trim_fit(codes, inputs, vrefs)


def test_drift_known_quadratic():
    celsius = [-40.0, 27.0, 85.0]
    dt = np.asarray(celsius) + bandgap.KELVIN - model.T0
    values = 0.63e-3 * (1 - 9e-5 * dt + 3e-6 * dt ** 2)
    assert model.drift(celsius, values) == pytest.approx((0.63e-3, -9e-5, 3e-6), rel=1e-6)


# Comparison

def test_worst_error_known_answer():
    circuit = [(value, 1.15) for value in CELSIUS]
    bumped = [(value, 1.15 + (0.7e-3 if value == 40.0 else 0.1e-3)) for value in CELSIUS]
    assert model.worst_error_mv(bumped, circuit) == pytest.approx(0.7)


@pytest.mark.parametrize("first, last", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3), (0.9e-3, -0.4e-3), (-0.4e-3, 0.9e-3)])
def test_worst_error_takes_the_larger_end_either_sign(first, last):
    circuit = [(value, 1.15) for value in CELSIUS]
    curve = [(value, 1.15 + (first if value == CELSIUS[0] else last if value == CELSIUS[-1] else 0.0))
             for value in CELSIUS]
    assert model.worst_error_mv(curve, circuit) == pytest.approx(0.9)


def test_worst_error_refuses_a_missing_temperature():
    circuit = [(value, 1.15) for value in CELSIUS]
    with pytest.raises(model.ModelError):
        model.worst_error_mv(circuit[:-1], circuit)


def test_worst_error_refuses_an_empty_or_garbled_curve():
    circuit = [(value, 1.15) for value in CELSIUS]
    with pytest.raises(model.ModelError):
        model.worst_error_mv(circuit, [])
    with pytest.raises(model.ModelError):
        model.worst_error_mv([(value, float("nan")) for value in CELSIUS], circuit)


# Reading the runs

def test_node_values_and_core_point():
    values = model.node_values(".nodeset v(xanalog.xcore.eout)=0.73 v(xanalog.a)=0.734 v(xanalog.b)=0.7341 "
                               "v(xanalog.y)=0.732 v(xanalog.vrefc)=1.15 v(vref)=1.1501")
    point = model.core_point(values, "a test point")
    assert point["b"] - point["a"] == pytest.approx(0.1e-3)


def test_core_point_refuses_a_missing_node():
    with pytest.raises(model.ModelError):
        model.core_point(model.node_values(".nodeset v(xanalog.a)=0.734 v(vref)=1.15"), "a test point")


def test_node_values_refuses_a_garbled_line():
    with pytest.raises(model.ModelError):
        model.node_values("vref = 1.15")


def sweep_log(vref, nodes):
    lines = [f"sweep_point {vref} 1.15", "print all"] + [f"{name} = {value}" for name, value in nodes.items()]
    lines += [f"filler{index} = 0.5" for index in range(60)]
    return "\n".join(lines) + "\n"


def test_sweep_logs_keep_the_nudged_point(tmp_path):
    nodes = {"xanalog.xcore.eout": 0.73, "xanalog.a": 0.734, "xanalog.b": 0.734, "xanalog.y": 0.732,
             "xanalog.vrefc": 1.15, "vref": 1.15}
    curve = [(-40, 1.14819), (-35, 1.14846)]
    (tmp_path / "sweep16_-40.log").write_text(sweep_log(1.14819, nodes))
    # -35 C was false and solved again 0.01 K away
    (tmp_path / "sweep16_-35.log").write_text(sweep_log(1.0037, nodes))
    (tmp_path / "sweep16_-34.99.log").write_text(sweep_log(1.14846, nodes | {"xanalog.a": 0.7351}))
    logs = model.sweep_logs(tmp_path, 16, curve)
    assert "sweep_point 1.14846" in logs[-35]
    point = model.core_point(model.node_values(calibration.node_set(logs[-35])), "-35 C")
    assert point["a"] == pytest.approx(0.7351)


def test_sweep_logs_refuse_a_missing_point(tmp_path):
    (tmp_path / "sweep16_-40.log").write_text(sweep_log(1.14819, {"vref": 1.15}))
    with pytest.raises(model.ModelError):
        model.sweep_logs(tmp_path, 16, [(-40, 1.14819), (-35, 1.14846)])


def test_card_refuses_a_missing_parameter():
    with pytest.raises(model.ModelError):
        model.card({name: value for name, value in KNOWN.items() if name != "w"})


# The compiled model against its equations

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed, so the model cannot be compiled")
    subprocess.run(["openvaf", str(ROOT / "model/asstrim.va"), "-o", str(folder / "asstrim.osdi")], check=True,
                   capture_output=True)
    return folder


@pytest.mark.parametrize("code, vdd", [(16, 1.8), (0, 1.62), (31, 1.98)])
def test_compiled_model_follows_its_equations(compiled, code, vdd):
    deck = "\n".join(["* model against its equations", f"vsupply vdd 0 {vdd:g}",
                      f"nbg vref vdd 0 bandgap code={code}", model.card(KNOWN), ".control",
                      f"pre_osdi {compiled / 'asstrim.osdi'}", "dc temp -40 85 5", "wrdata curve.dat v(vref)",
                      ".endc", ".end"])
    spice.run(deck, compiled / f"run{code}", "curve")
    columns = spice.read_table(compiled / f"run{code}" / "curve.dat")
    assert [round(value, 6) for value in columns[0]] == CELSIUS
    expected = equations(KNOWN, CELSIUS, code, vdd)
    assert np.max(np.abs(np.asarray(columns[1]) - expected)) < 1e-6


def test_compiled_model_refuses_a_code_out_of_range(compiled):
    deck = "\n".join(["* code out of range", "vsupply vdd 0 1.8", "nbg vref vdd 0 bandgap code=32",
                      model.card(KNOWN), ".control", f"pre_osdi {compiled / 'asstrim.osdi'}", "op", ".endc", ".end"])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, compiled / "range", "range")


# Records

def test_records_refuse_a_run_without_its_card(tmp_path):
    with pytest.raises(spice.SpiceError):
        model_records.fitted(tmp_path)


def test_records_refuse_a_card_of_another_model(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_card.inc").write_text(".model bandgap r r=1k\n")
    (folder / "command.log").write_text("err_mv = 0.3\ntrim_line_error_uv = 95\n")
    with pytest.raises(spice.SpiceError):
        model_records.fitted(tmp_path)


def test_records_read_the_bench_figures(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_card.inc").write_text(model.card(KNOWN) + "\n")
    (folder / "command.log").write_text("err_mv = 0.3204\ntrim_line_error_uv = 94.8\n")
    card, error, line_error, corner = model_records.fitted(tmp_path)
    assert card.startswith(".model bandgap asstrim ")
    assert (error, line_error, corner) == (0.3204, 94.8, "tt")


def test_records_refuse_a_log_without_the_error(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_card.inc").write_text(model.card(KNOWN) + "\n")
    (folder / "command.log").write_text("model bench failed: no sound operating point\n")
    with pytest.raises(spice.SpiceError):
        model_records.fitted(tmp_path)

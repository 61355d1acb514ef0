import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bandgap  # noqa: E402

CELSIUS = [float(t) for t in range(-40, 90, 5)]


def junction(eta, m, vg0=1.12, veb0=0.74, reference=27.0):
    t0 = reference + bandgap.KELVIN
    vt0 = bandgap.BOLTZMANN_OVER_Q * t0
    x = (np.asarray(CELSIUS) + bandgap.KELVIN) / t0
    return list(vg0 * (1 - x) + veb0 * x - (eta - m) * vt0 * x * np.log(x))


def current(m, amps=7e-6):
    x = (np.asarray(CELSIUS) + bandgap.KELVIN) / 300.15
    return list(amps * x ** m)


@pytest.mark.parametrize("eta, m", [(5.0, 0.0), (4.2, 0.3), (3.3, -0.5)])
def test_fit_recovers_known_exponents(eta, m):
    vg0, excess, veb0 = bandgap.junction_fit(CELSIUS, junction(eta, m))
    assert vg0 == pytest.approx(1.12, abs=1e-6)
    assert excess == pytest.approx(eta - m, abs=1e-6)
    assert veb0 == pytest.approx(0.74, abs=1e-6)
    assert bandgap.current_exponent(CELSIUS, current(m)) == pytest.approx(m, abs=1e-9)


def test_fit_tells_a_doubled_exponent_and_a_swapped_sign():
    _, excess, _ = bandgap.junction_fit(CELSIUS, junction(5.0, 0.0))
    assert abs(excess - 2 * 5.0) > 1 and abs(excess + 5.0) > 1
    assert abs(bandgap.current_exponent(CELSIUS, current(0.8)) + 0.8) > 1


def test_weights_cancel_the_bow():
    eta, m = 5.0, 0.0
    curvature, ptat = bandgap.weights(eta, m, 1.12, 0.74, 0.74, 0.72)
    assert curvature == pytest.approx(4.0)
    # Rebuild VREF from three synthetic junctions with those weights: it must be flat.
    core = np.array(junction(eta, 1.0, veb0=0.74))
    third = np.array(junction(eta, m, veb0=0.72))
    kelvin = np.asarray(CELSIUS) + bandgap.KELVIN
    vref = core + ptat * bandgap.BOLTZMANN_OVER_Q * kelvin * math.log(8) + curvature * (core - third)
    assert bandgap.box_ppm(CELSIUS, list(vref)) < 0.01
    assert np.mean(vref) == pytest.approx(1.12, abs=1e-6)


def test_a_ptat_third_junction_is_refused():
    # Fed from inside the PTAT network, the third junction's current is PTAT as well.
    m = bandgap.current_exponent(CELSIUS, current(1.0))
    assert m == pytest.approx(1.0)
    with pytest.raises(bandgap.FitError, match="PTAT"):
        bandgap.weights(5.0, m, 1.12, 0.74, 0.74, 0.72)


def test_box_coefficient_in_both_orders():
    rising = [1.2 + 1e-5 * index for index in range(len(CELSIUS))]
    expected = (rising[-1] - rising[0]) / (np.mean(rising) * 125) * 1e6
    assert bandgap.box_ppm(CELSIUS, rising) == pytest.approx(expected)
    assert bandgap.box_ppm(CELSIUS, rising[::-1]) == pytest.approx(expected)
    bowed = [1.2 - 1e-7 * (t - 20) ** 2 for t in CELSIUS]
    assert bandgap.box_ppm(CELSIUS, bowed) == pytest.approx(bandgap.box_ppm(CELSIUS[::-1], bowed[::-1]))


@pytest.mark.parametrize("celsius, values", [
    (CELSIUS, []),
    (CELSIUS[:3], [0.7, 0.69, 0.68]),
    (CELSIUS, [0.7] * (len(CELSIUS) - 1) + [float("nan")]),
    ([0.0, 0.0, 10.0, 20.0], [0.7, 0.7, 0.69, 0.68]),
])
def test_missing_or_garbled_input_fails(celsius, values):
    with pytest.raises(bandgap.FitError):
        bandgap.junction_fit(celsius, values)
    with pytest.raises(bandgap.FitError):
        bandgap.box_ppm(celsius, values)


def test_a_negative_current_fails():
    with pytest.raises(bandgap.FitError):
        bandgap.current_exponent(CELSIUS, [-1e-6] * len(CELSIUS))


def test_bow_of_a_parabola_on_a_slope():
    celsius = list(range(-40, 90, 5))
    # residue of a parabola after its least-squares line, peak to peak, worked out on the same grid
    kelvin = np.array(celsius) + 273.15
    centre = kelvin - kelvin.mean()
    parabola = 1e-6 * centre**2
    line = np.polyval(np.polyfit(kelvin, parabola, 1), kelvin)
    expected = (parabola - line).max() - (parabola - line).min()
    volts = 1.15 + 50e-6 * kelvin + parabola
    assert bandgap.bow_mv(celsius, list(volts)) == pytest.approx(expected * 1e3, rel=1e-6)
    assert bandgap.bow_mv(celsius, list(1.15 + 50e-6 * kelvin)) == pytest.approx(0, abs=1e-9)
    # 1 uV/K^2 about the middle of 125 K: the best line is flat, so the residue spans the whole 3.9 mV
    assert 3.8 < bandgap.bow_mv(celsius, list(volts)) < 4.0
    assert bandgap.bow_mv(celsius, list(1.15 + 50e-6 * kelvin + 1e-6 * (kelvin - kelvin.min())**2)) == pytest.approx(
        expected * 1e3, rel=1e-6)


def test_bow_of_garbled_input_fails():
    with pytest.raises(bandgap.FitError):
        bandgap.bow_mv([-40, 27, 85], [1.1, 1.2, 1.1])

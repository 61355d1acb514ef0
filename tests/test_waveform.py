import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import waveform  # noqa: E402


def exponential(tau=2e-6, final=1.2, start=1.2 - 0.3, steps=2001, stop=20e-6):
    times = np.linspace(0, stop, steps)
    return times, final + (start - final) * np.exp(-times / tau)


def test_settling_of_an_exponential():
    times, values = exponential()
    # |error| = 0.3 exp(-t/tau) meets 0.6% of 1.2 at t = tau ln(0.3 / 0.0072)
    expected = 2e-6 * np.log(0.3 / (0.006 * 1.2))
    assert waveform.settle_time(times, values, 1.2, 0.006, 0.0) == pytest.approx(expected, rel=1e-3)
    assert waveform.settle_time(times, values, 1.2, 0.006, 1e-6) == pytest.approx(expected - 1e-6, rel=1e-3)


def test_settling_from_above_and_below_agree():
    times, rising = exponential(start=0.9)
    _, falling = exponential(start=1.5)
    assert waveform.settle_time(times, rising, 1.2, 0.005, 0) == pytest.approx(waveform.settle_time(times, falling, 1.2, 0.005, 0), rel=1e-6)


def test_a_late_excursion_sets_the_settling_time():
    times = np.linspace(0, 10e-6, 1001)
    values = np.full_like(times, 1.2)
    values[(times > 6e-6) & (times < 7e-6)] = 1.25
    assert waveform.settle_time(times, values, 1.2, 0.005, 0) == pytest.approx(7e-6, abs=2e-8)


def test_a_waveform_still_outside_never_settles():
    times, values = exponential(tau=50e-6)
    assert waveform.settle_time(times, values, 1.2, 0.005, 0) is None


def test_first_rise_and_its_start():
    times = np.linspace(0, 10e-6, 1001)
    ramp = np.clip((times - 3e-6) / 1e-6, 0, 1) * 1.8
    assert waveform.first_rise(times, ramp, 0.9, 0) == pytest.approx(3.5e-6, abs=1e-9)
    assert waveform.first_rise(times, ramp, 0.9, 1e-6) == pytest.approx(2.5e-6, abs=1e-9)
    assert waveform.first_rise(times, 1.8 - ramp, 0.9, 0) is None


def test_window_mean_in_both_orders_of_level():
    times = np.linspace(0, 10e-6, 11)
    step = np.where(times < 5e-6, 10e-6, 30e-6)
    assert waveform.window_mean(times, step, 6e-6, 10e-6) == pytest.approx(30e-6)
    assert waveform.window_mean(times, step[::-1], 0, 4e-6) == pytest.approx(30e-6)
    assert waveform.window_mean(times, np.full_like(times, 2.0), 1e-6, 9e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("times, values", [([], []), ([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([0.0, 1.0], [1.0, float("nan")]), ([1.0, 0.0], [1.0, 1.0])])
def test_missing_or_garbled_waveform_fails(times, values):
    with pytest.raises(waveform.WaveformError):
        waveform.settle_time(times, values, 1.2, 0.005, 0)
    with pytest.raises(waveform.WaveformError):
        waveform.first_rise(times, values, 0.9, 0)


def test_a_window_outside_the_run_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.window_mean([0, 1e-6], [1, 1], 0, 2e-6)


def hold_case(slopes, width=0.8e-6, period=3.2e-6, steps=32001):
    """A held node that ramps at each slope in turn while its gate is high, and stays put in between."""
    times = np.linspace(0, period * (len(slopes) + 1), steps)
    gate = np.zeros_like(times)
    rate = np.zeros_like(times)
    for index, slope in enumerate(slopes):
        inside = (times >= period * (index + 0.5)) & (times < period * (index + 0.5) + width)
        gate[inside] = 1.8
        rate[inside] = slope
    held = 0.6 + np.concatenate([[0], np.cumsum(rate[1:] * np.diff(times))])
    return times, held, gate


@pytest.mark.parametrize("slopes, worst", [([-1e3, -2.5e3], -2.5e-3 * 0.8), ([-2.5e3, -1e3], -2.5e-3 * 0.8),
                                           ([2e3, -1e3], 2e-3 * 0.8)])
def test_hold_droop_picks_the_worst_interval_with_its_sign(slopes, worst):
    times, held, gate = hold_case(slopes)
    assert waveform.hold_droop(times, held, gate, 0.9, 2e-8) == pytest.approx(worst, rel=0.03)


def test_hold_droop_without_a_finished_interval_is_none():
    times = np.linspace(0, 1e-6, 101)
    gate = np.where(times > 0.5e-6, 1.8, 0.0)
    assert waveform.hold_droop(times, np.full_like(times, 0.6), gate, 0.9, 1e-8) is None


def test_hold_droop_of_a_garbled_waveform_fails():
    times, held, gate = hold_case([1e3])
    held[5] = np.nan
    with pytest.raises(waveform.WaveformError):
        waveform.hold_droop(times, held, gate, 0.9, 1e-8)

def test_first_fall_mirrors_first_rise():
    times = np.linspace(0, 10e-6, 1001)
    ramp = np.clip((times - 3e-6) / 1e-6, 0, 1) * 1.8
    assert waveform.first_fall(times, 1.8 - ramp, 0.9, 1e-6) == pytest.approx(2.5e-6, abs=1e-9)
    assert waveform.first_fall(times, ramp, 0.9, 0) is None


def test_peak_inside_a_window_only():
    times = np.linspace(0, 10e-6, 11)
    values = np.array([0.0, 1.0, 3.0, 1.0, 1.0, 5.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert waveform.peak(times, values, 0, 4e-6) == pytest.approx(3.0)
    assert waveform.peak(times, values, 0, 10e-6) == pytest.approx(5.0)
    assert waveform.peak(times, values[::-1], 6e-6, 10e-6) == pytest.approx(3.0)
    assert waveform.peak(times, values, 4.5e-6, 4.9e-6) == pytest.approx(4.6)


def test_value_at_interpolates_and_refuses_outside():
    times = np.linspace(0, 10e-6, 11)
    values = times * 1e5
    assert waveform.value_at(times, values, 2.5e-6) == pytest.approx(0.25)
    with pytest.raises(waveform.WaveformError):
        waveform.value_at(times, values, 11e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.peak(times, values, 5e-6, 5e-6)

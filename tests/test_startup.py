import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice  # noqa: E402
import startup  # noqa: E402
import waveform  # noqa: E402


def test_settle_cycles_count_reset_and_settle():
    assert startup.settle_cycles("localparam logic [5:0] SETTLE_LAST = 6'd47;") == 49
    assert startup.settle_cycles("localparam logic [4:0] SETTLE_LAST   = 5'd31;") == 33


def test_settle_cycles_of_the_logic_in_the_tree():
    assert 33 <= startup.settle_cycles() <= 80


def test_logic_without_a_settle_count_fails():
    with pytest.raises(spice.SpiceError):
        startup.settle_cycles("localparam logic [4:0] HOLD_LAST = 5'd3;")


def start_up(pd_falls=True):
    """A start-up with known figures: VREF_core peaks 150 mV high at 12 us and decays with 1 us to 1.15 V."""
    times = np.linspace(0, 40e-6, 4001)
    core = np.where(times < 12e-6, 1.3 * times / 12e-6, 1.15 + 0.15 * np.exp(-(times - 12e-6) / 1e-6))
    ready = np.where(times > 25e-6, 1.8, 0.0)
    pd = np.where((times > 11.2e-6) & pd_falls, 0.0, 1.8)
    supply = np.full_like(times, -60e-6)
    trims = [np.full_like(times, 1.8 if bit in (0, 4) else 0.0) for bit in range(5)]
    return times, [core, core, ready, pd, supply, *trims]


def test_figures_of_a_known_start_up():
    times, waves = start_up()
    found = startup.figures(times, waves, 1.8, 11e-6, 33, (1.15, 1.15), (1.15, 1.15))
    assert found["code"] == 17
    assert found["search_us"] == pytest.approx(0.2 + 33 * 0.2, abs=0.02)
    assert found["vrefc_peak_mv"] == pytest.approx(150, abs=0.5)
    assert found["vrefc_error_mv"] == pytest.approx(150 * np.exp(-5.8), rel=0.02)
    assert found["band_us"] == pytest.approx(1 + np.log(0.15 / (0.005 * 1.15)), abs=0.02)
    assert found["ready_us"] == pytest.approx(14, abs=0.02)
    assert found["settle_us"] == pytest.approx(14, abs=0.02)
    assert found["idd_ua"] == pytest.approx(60)


def test_error_takes_its_sign_and_final_value_from_code_16():
    times, waves = start_up()
    found = startup.figures(times, waves, 1.8, 11e-6, 33, (1.15, 1.15), (1.16, 1.16))
    assert found["vrefc_peak_mv"] == pytest.approx(140, abs=0.5)
    assert found["vrefc_error_mv"] == pytest.approx(150 * np.exp(-5.8) - 10, rel=0.02)


def test_a_start_up_that_never_leaves_reset_fails():
    times, waves = start_up(pd_falls=False)
    with pytest.raises(waveform.WaveformError):
        startup.figures(times, waves, 1.8, 11e-6, 33, (1.15, 1.15), (1.15, 1.15))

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


def pulsed(powers_down=True, ready_before=True):
    """Ready high until en falls at 60 us, low through the 150 ns pulse, then high again 36 us after en's rise, with
    VREF dipping 20 mV in the restart and back within 0.5% 12 us after en's rise."""
    times = np.linspace(0, 110e-6, 110001)
    fall, rise = 60e-6, 60.15e-6
    ready = np.where(((times < fall + 2e-9) & ready_before) | (times > rise + 36e-6), 1.8, 0.0)
    pd = np.where((times > fall + 3e-9) & (times < rise + 0.4e-6) & powers_down, 1.8, 0.0)
    vref = np.where(times < rise, 1.15, 1.15 - 0.02 * np.exp(-(times - rise) / (12e-6 / np.log(0.02 / 0.00575))))
    trims = [np.full_like(times, 1.8 if bit in (0, 4) else 0.0) for bit in range(5)]
    return times, [vref, vref, ready, pd, np.full_like(times, -60e-6), *trims], fall


def test_restart_of_a_known_pulse():
    times, waves, fall = pulsed()
    found = startup.restart(list(times), [list(wave) for wave in waves], 1.8, fall, (1.15, 1.15))
    assert found["code_after"] == 17
    assert found["pd_rise_ns"] == pytest.approx(3, abs=1.5)
    assert found["ready_fall_ns"] == pytest.approx(2, abs=1.5)
    assert found["ready_after_us"] == pytest.approx(36, abs=0.01)
    assert found["restart_us"] == pytest.approx(36, abs=0.01)


def test_restart_takes_the_later_of_ready_and_the_band():
    times, waves, fall = pulsed()
    # a 50 mV dip that recovers with 20 us comes within 0.5% 43.3 us after en's rise, after ready
    rise = fall + startup.PULSE
    waves[0] = np.where(times < rise, 1.15, 1.15 - 0.05 * np.exp(-(times - rise) / 20e-6))
    found = startup.restart(list(times), [list(wave) for wave in waves], 1.8, fall, (1.15, 1.15))
    assert found["ready_after_us"] == pytest.approx(36, abs=0.01)
    assert found["restart_us"] == pytest.approx(20 * np.log(0.05 / (0.005 * 1.15)), abs=0.02)


@pytest.mark.parametrize("case", [{"powers_down": False}, {"ready_before": False}])
def test_a_pulse_without_a_power_down_or_before_ready_fails(case):
    times, waves, fall = pulsed(**case)
    with pytest.raises(waveform.WaveformError):
        startup.restart(list(times), [list(wave) for wave in waves], 1.8, fall, (1.15, 1.15))


def test_until_cuts_the_run():
    times, waves = startup.until([0.0, 1.0, 2.0, 3.0], [[5, 6, 7, 8], [1, 2, 3, 4]], 2.0)
    assert times == [0.0, 1.0, 2.0]
    assert waves == [[5, 6, 7], [1, 2, 3]]

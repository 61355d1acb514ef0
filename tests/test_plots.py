import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration  # noqa: E402
import plots  # noqa: E402
import startup  # noqa: E402


def write_sweep(folder, code, bow_mv=1.0, nudged_at=None):
    """A tempco point whose held code sweeps a parabola over temperature, 1.15 V at its ends."""
    folder.mkdir(parents=True)
    volts = {}
    for celsius in calibration.CELSIUS:
        x = (celsius - 22.5) / 62.5
        volts[celsius] = 1.15 + bow_mv * 1e-3 * (1 - x * x)
        name = celsius if celsius != nudged_at else celsius - 0.01
        if celsius == nudged_at:
            # the first try landed on a false point, far off the curve
            (folder / f"sweep{code}_{celsius:g}.log").write_text("sweep_point 0.38 1.0\n")
        (folder / f"sweep{code}_{name:g}.log").write_text(f"op\nsweep_point {volts[celsius]:.7g} 1.15\n")
    (folder / "command.log").write_text(
        f"code = {code}\nvref_min_v = {min(volts.values()):.7g}\nvref_max_v = {max(volts.values()):.7g}\n")
    return volts


def test_held_sweep_reads_every_temperature(tmp_path):
    volts = write_sweep(tmp_path / "tt", 17)
    code, curve = plots.held_sweep(tmp_path / "tt")
    assert code == 17
    assert [celsius for celsius, _ in curve] == calibration.CELSIUS
    assert curve[0] == (-40, pytest.approx(1.15, abs=1e-7))
    assert dict(curve)[20] == pytest.approx(volts[20], abs=1e-6)
    assert max(vref for _, vref in curve) - 1.15 == pytest.approx(1e-3, rel=0.01)


def test_held_sweep_keeps_the_nudged_point(tmp_path):
    write_sweep(tmp_path / "tt", 16, nudged_at=-40)
    _, curve = plots.held_sweep(tmp_path / "tt")
    assert curve[0][1] == pytest.approx(1.15, abs=1e-7)


def test_held_sweep_fails_on_a_missing_or_garbled_point(tmp_path):
    write_sweep(tmp_path / "missing", 16)
    (tmp_path / "missing" / "sweep16_40.log").unlink()
    with pytest.raises(plots.PlotError, match="no sweep log"):
        plots.held_sweep(tmp_path / "missing")

    write_sweep(tmp_path / "garbled", 16)
    (tmp_path / "garbled" / "sweep16_40.log").write_text("sweep_point 1.1x5 1.15\n")
    with pytest.raises(plots.PlotError, match="reads"):
        plots.held_sweep(tmp_path / "garbled")


def test_held_sweep_fails_when_the_logs_miss_the_printed_extremes(tmp_path):
    write_sweep(tmp_path / "tt", 16)
    (tmp_path / "tt" / "command.log").write_text("code = 16\nvref_min_v = 1.14\nvref_max_v = 1.151\n")
    with pytest.raises(plots.PlotError, match="span"):
        plots.held_sweep(tmp_path / "tt")


def write_samples(folder, pairs):
    for number, (calibrated, raw) in enumerate(pairs, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"code = 16\nvref_cal_mv = {calibrated}\nvref_raw_mv = {raw}\n")


def test_mismatch_keeps_the_samples_in_order(tmp_path):
    pairs = [(1150.0 + number, 1100.0 + 10 * number) for number in range(12)]
    write_samples(tmp_path, pairs)
    calibrated, raw = plots.mismatch(tmp_path)
    assert calibrated == [pair[0] for pair in pairs]
    assert raw == [pair[1] for pair in pairs]


def test_mismatch_fails_on_a_gap_or_a_missing_figure(tmp_path):
    with pytest.raises(plots.PlotError, match="no mismatch sample"):
        plots.mismatch(tmp_path)

    write_samples(tmp_path / "gap", [(1150.0, 1140.0)] * 3)
    (tmp_path / "gap" / "tt_sample_2" / "command.log").rename(tmp_path / "gap" / "moved.log")
    (tmp_path / "gap" / "tt_sample_2").rmdir()
    with pytest.raises(plots.PlotError, match="lacks samples"):
        plots.mismatch(tmp_path / "gap")

    write_samples(tmp_path / "short", [(1150.0, 1140.0)] * 2)
    (tmp_path / "short" / "tt_sample_2" / "command.log").write_text("vref_cal_mv = 1150\n")
    with pytest.raises(plots.PlotError, match="vref_raw_mv 0 times"):
        plots.mismatch(tmp_path / "short")


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{word:.10e}" for word in row) + " \n" for row in rows))


def test_noise_spectrum_in_nanovolts_and_checked_at_10k(tmp_path):
    rows = [(10.0 ** (k / 10), 40e-9 * (1 + 1e4 / 10.0 ** (k / 10))) for k in range(0, 61)]
    write_table(tmp_path / "noise.dat", rows)
    (tmp_path / "command.log").write_text("vn_10k = 80\n")
    frequency, density = plots.noise_spectrum(tmp_path)
    assert frequency[0] == 1.0
    assert plots.value_at(frequency, density, 1e4) == pytest.approx(80.0)
    assert density[0] == pytest.approx(40.0 * 10001)

    (tmp_path / "command.log").write_text("vn_10k = 40\n")
    with pytest.raises(plots.PlotError, match="10 kHz"):
        plots.noise_spectrum(tmp_path)


def test_rejection_is_the_negative_gain(tmp_path):
    rows = [(10.0 ** (1 + k / 20), -80.0 + k / 2) for k in range(0, 101)]
    write_table(tmp_path / "psrr.dat", rows)
    (tmp_path / "run.log").write_text("psrr_1k_db = 6.0000000000e+01\n")
    frequency, rejection_db = plots.rejection(tmp_path)
    assert rejection_db[0] == pytest.approx(80.0)
    assert plots.value_at(frequency, rejection_db, 1e3) == pytest.approx(60.0)

    (tmp_path / "run.log").write_text("psrr_1k_db = -6.0000000000e+01\n")
    with pytest.raises(plots.PlotError, match="1 kHz"):
        plots.rejection(tmp_path)


def test_spectra_fail_on_missing_garbled_or_unordered_files(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.spectrum(tmp_path / "psrr.dat")

    (tmp_path / "garbled.dat").write_text(" 1.0e+01 -7.0e+01 \n 2.0e+01 -7.0e+0x \n")
    with pytest.raises(plots.PlotError):
        plots.spectrum(tmp_path / "garbled.dat")

    (tmp_path / "ragged.dat").write_text(" 1.0e+01 -7.0e+01 \n 2.0e+01 \n")
    with pytest.raises(plots.PlotError):
        plots.spectrum(tmp_path / "ragged.dat")

    write_table(tmp_path / "falling.dat", [(100.0, -70.0), (10.0, -71.0)])
    with pytest.raises(plots.PlotError, match="rising"):
        plots.spectrum(tmp_path / "falling.dat")

    write_table(tmp_path / "sparse.dat", [(10.0, -70.0), (100.0, -71.0)])
    frequency, value = plots.spectrum(tmp_path / "sparse.dat")
    with pytest.raises(plots.PlotError, match="no point"):
        plots.value_at(frequency, value, 1e3)


def test_startup_wave_names_each_column(tmp_path):
    width = len(startup.SAVED)
    rows = [[word for index in range(width) for word in (t * 1e-6, index + t)] for t in range(3)]
    write_table(tmp_path / "startup.dat", rows)
    time, waves = plots.startup_wave(tmp_path)
    assert time == [0.0, 1e-6, 2e-6]
    assert waves["v(vref)"] == [0.0, 1.0, 2.0]
    assert waves["v(trim4)"] == [width - 1.0, width, width + 1.0]

    write_table(tmp_path / "startup.dat", [row[:-2] for row in rows])
    with pytest.raises(plots.PlotError, match="columns"):
        plots.startup_wave(tmp_path)


def test_figures_must_be_printed_once_as_numbers(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 16\nvn_10k = 45.8\nvn_10k = 46.0\nbox_ppm = nan?\n")
    assert plots.figures(log, ["code"]) == {"code": 16.0}
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.figures(log, ["vn_10k"])
    with pytest.raises(plots.PlotError, match="reads"):
        plots.figures(log, ["box_ppm"])
    with pytest.raises(plots.PlotError, match="missing"):
        plots.figures(tmp_path / "none.log", ["code"])

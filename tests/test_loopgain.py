import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopgain  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain=1000.0, first=1e3, second=1e6):
    frequency = np.logspace(3, 8, 200001)
    loop = two_pole(frequency, gain, first, second)
    index = np.argmin(abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 8, 351)
    margin, unity = loopgain.phase_margin(frequency, two_pole(frequency))
    known, crossing = expected_margin()
    assert margin == pytest.approx(known, abs=0.1)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_a_second_pole_nearer_lowers_the_margin():
    frequency = np.logspace(1, 8, 351)
    near, _ = loopgain.phase_margin(frequency, two_pole(frequency, second=3e5))
    far, _ = loopgain.phase_margin(frequency, two_pole(frequency, second=3e6))
    assert near < far
    assert near == pytest.approx(expected_margin(second=3e5)[0], abs=0.1)


def test_positive_feedback_is_refused():
    frequency = np.logspace(1, 8, 351)
    with pytest.raises(loopgain.LoopError, match="not negative"):
        loopgain.phase_margin(frequency, -two_pole(frequency))


@pytest.mark.parametrize("frequency, gain", [([], []), ([1.0], [10.0]), ([1.0, 2.0], [10.0, np.nan]), ([2.0, 1.0], [10.0, 0.1]), ([1.0, 2.0], [10.0, 5.0])])
def test_missing_or_garbled_loop_gain_fails(frequency, gain):
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(frequency, gain)


def test_tian_probe_in_ngspice_matches_the_known_loop(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path / "deck.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    frequency, probes = loopgain.read_runs(tmp_path / "loop.dat")
    margin, unity = loopgain.phase_margin(frequency, loopgain.tian(*probes))
    known, crossing = expected_margin()
    assert margin == pytest.approx(known, abs=0.5)
    assert unity == pytest.approx(crossing, rel=0.02)


def test_a_short_probe_file_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("1 2 3 4\n5 6 7 8\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_runs(tmp_path / "loop.dat")


def test_named_runs_print_their_own_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path / "deck.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    shutil.copy(tmp_path / "loop.dat", tmp_path / "alone.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loopgain.main(["alone"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"alone_pm_deg", "alone_unity_khz", "alone_dc_gain_db"}
    assert float(printed["alone_pm_deg"]) == pytest.approx(expected_margin()[0], abs=0.5)


def test_a_missing_named_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(Exception):
        loopgain.main(["loaded"])

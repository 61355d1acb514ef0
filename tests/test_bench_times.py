import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

START = 1_800_000_000.0


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (START + seconds, START + seconds))


def output_folder(root):
    """A command bench at two points, one with two ngspice runs, and a deck bench with one."""
    spec = root / "spec"
    point = spec / "mismatch" / "tt_s1"
    touch(point / "command.log.cmd", 0)
    touch(point / "search.sp", 1)
    touch(point / "search.log", 71)
    touch(point / "held16.sp", 72)
    touch(point / "held16.log", 80)
    touch(point / "command.log", 81)
    other = spec / "mismatch" / "tt_s2"
    touch(other / "command.log.cmd", 100)
    touch(other / "command.log", 190)
    deck = spec / "sc_load" / "tt"
    touch(deck / "sc_load.sp", 10)
    touch(deck / "sc_load.log", 260)
    return root


def test_known_times(tmp_path):
    found = {(bench, point): (seconds, runs) for bench, point, seconds, runs in bench_times.times(output_folder(tmp_path))}
    assert found[("mismatch", "tt_s1")] == (pytest.approx(81), [("search", pytest.approx(70)), ("held16", pytest.approx(8))])
    assert found[("mismatch", "tt_s2")][0] == pytest.approx(90)
    assert found[("sc_load", "tt")] == (pytest.approx(250), [("sc_load", pytest.approx(250))])
    text = bench_times.table(bench_times.times(tmp_path))
    assert text.splitlines()[-1].split() == ["total", "421.0"]


def test_main_prints_the_table(tmp_path, capsys):
    sys.argv = ["bench_times.py", str(output_folder(tmp_path))]
    assert bench_times.main() == 0
    assert "421.0" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path, capsys):
    sys.argv = ["bench_times.py", str(tmp_path / "absent")]
    assert bench_times.main() == 1
    assert "not a folder" in capsys.readouterr().err


def test_folder_without_bench_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimesError):
        bench_times.times(tmp_path)


def test_deck_without_its_log_fails(tmp_path):
    root = output_folder(tmp_path)
    (root / "spec" / "mismatch" / "tt_s1" / "held16.log").unlink()
    with pytest.raises(bench_times.TimesError, match="held16"):
        bench_times.times(root)


def test_log_older_than_its_deck_fails(tmp_path):
    root = output_folder(tmp_path)
    touch(root / "spec" / "mismatch" / "tt_s1" / "held16.sp", 90)
    with pytest.raises(bench_times.TimesError, match="older"):
        bench_times.times(root)


def test_command_that_did_not_finish_fails(tmp_path):
    root = output_folder(tmp_path)
    (root / "spec" / "mismatch" / "tt_s2" / "command.log").unlink()
    with pytest.raises(bench_times.TimesError, match="did not finish"):
        bench_times.times(root)


def test_check_seconds_from_the_report(tmp_path):
    root = output_folder(tmp_path)
    (root / "report.json").write_text('{"checks": {"spec": {"status": "open", "seconds": 1787.4}, "lvs": {"status": "pass"}}}')
    assert bench_times.check_seconds(root) == {"spec": 1787.4}


def test_garbled_report_fails(tmp_path, capsys):
    root = output_folder(tmp_path)
    (root / "report.json").write_text('{"checks": ')
    sys.argv = ["bench_times.py", str(root)]
    assert bench_times.main() == 1
    assert "bench_times:" in capsys.readouterr().err

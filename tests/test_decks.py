import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import decks  # noqa: E402
import spice  # noqa: E402


def test_clock_edges_from_the_first_rise():
    lines = decks.clock_edges(2.038e-6, 2.5e-6).split("\n")
    assert lines[:4] == ["* time clk", "0 0s", "2.038e-06 1s", "2.138e-06 0s"]
    rises = [float(line.split()[0]) for line in lines if line.endswith(" 1s")]
    assert len(rises) == 3
    assert rises[-1] == pytest.approx(2.438e-6, abs=1e-15)


def test_digital_clock_replaces_the_slicer(tmp_path):
    text = decks._cosim(tmp_path, (2.038e-6, 3e-6))
    assert "%vd(clk vss)" not in text
    assert "ain [%vd(rst_n vss) %vd(en vss) %vd(cmp vss)]\n+ [rst_n_d en_d cmp_d] ctrl_in" in text
    assert "alogic [clk_d rst_n_d en_d cmp_d]" in text
    assert "vpace pace vss pwl(0 0 2e-07 1) r=0 td=2.038e-06" in text
    assert (tmp_path / "clock.txt").read_text().startswith("* time clk\n0 0s\n2.038e-06 1s\n")


def test_without_a_clock_the_slicer_stays(tmp_path):
    text = decks._cosim(tmp_path)
    assert "ain [%vd(clk vss) %vd(rst_n vss)" in text
    assert not (tmp_path / "clock.txt").exists()


def test_a_slicer_of_another_form_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "SLICER", decks.re.compile(r"nothing matches this"))
    with pytest.raises(spice.SpiceError):
        decks._cosim(tmp_path, (2.038e-6, 3e-6))

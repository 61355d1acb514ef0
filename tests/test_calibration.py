import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration  # noqa: E402


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")


def test_settled_point_is_sound():
    assert calibration._sound(1.15509, 1.15506)


def test_false_point_inside_the_filter():
    # seen at ff_hot, 45 C, code 28: VREF in range, the filter's middle far from it
    assert not calibration._sound(1.0037, 0.380489)
    assert not calibration._sound(0.380489, 1.0037)


def test_gap_either_way():
    assert calibration._sound(1.15, 1.15 + 0.019)
    assert calibration._sound(1.15 + 0.019, 1.15)
    assert not calibration._sound(1.15, 1.15 + 0.021)
    assert not calibration._sound(1.15 + 0.021, 1.15)


def test_out_of_range():
    assert not calibration._sound(1.6, 1.6)
    assert not calibration._sound(1.15, float("nan"))


def test_sweep_point_off_the_held_gap():
    # seen at ff, 1.98 V, -30 C: in range and within 20 mV of the filter's middle, yet 18 mV off the held gap
    held_gap = 1.14771 - 1.1477
    assert calibration._sound(1.14816, 1.14815, held_gap)
    assert not calibration._sound(1.12503, 1.14345, held_gap)
    assert calibration._sound(1.12503, 1.14345)


def test_sweep_gap_either_way():
    assert calibration._sound(1.15, 1.15 - 0.0039, 0.002)
    assert calibration._sound(1.15, 1.15 - 0.0001, 0.002)
    assert not calibration._sound(1.15, 1.15 - 0.0041, 0.002)
    assert not calibration._sound(1.15, 1.15 + 0.0001, 0.002)


def test_analog_nodes_leave_out_what_follows_the_code():
    nodes = (".nodeset v(t0)=1.8 v(trim3)=0 v(xlogic.nt4)=1.8 v(xanalog.t2_b)=0 v(xanalog.xdac.b0_1)=1.78 "
             "v(vref)=1.154 v(xanalog.vrefc)=1.155 v(xanalog.xfilter.rf14)=1.154 v(vg)=0.521 v(xanalog.dacp)=0.525")
    kept = calibration._analog_nodes(nodes).split()
    assert kept == [".nodeset", "v(vref)=1.154", "v(xanalog.vrefc)=1.155", "v(xanalog.xfilter.rf14)=1.154",
                    "v(vg)=0.521", "v(xanalog.dacp)=0.525"]


def test_seed_keeps_the_analog_nodes_without_the_prefix(tmp_path):
    lines = ["* Intermediate Transient Solution", ".ic v(xip.pd) = 0", ".ic v(vref) = 1.15033",
             *(f".ic v(xip.xanalog.n{index}) = 0.{index:03d}" for index in range(60)),
             ".ic v(xip.xanalog.t0) = 1.8"]
    (tmp_path / "end.ic").write_text("\n".join(lines) + "\n")
    calibration.seed(tmp_path / "end.ic", "xip.", 8.0)
    nodes = calibration._seeds[(8.0, False)].split()
    assert nodes[0] == ".nodeset"
    assert "v(xanalog.n7)=0.007" in nodes
    assert not any("pd" in word or "vref" in word for word in nodes)
    # the trim lines follow the code and are left out where the seed is used
    assert "v(xanalog.t0)" not in calibration._analog_nodes(calibration._seeds[(8.0, False)])


def test_seed_with_few_analog_nodes_fails(tmp_path):
    (tmp_path / "end.ic").write_text(".ic v(xanalog.a) = 1\n")
    with pytest.raises(calibration.spice.SpiceError):
        calibration.seed(tmp_path / "end.ic", "")

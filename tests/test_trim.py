import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice  # noqa: E402
import trim  # noqa: E402


def points(step_uv, offset=0.0, vrefc=1.15):
    """Settled points of a trim whose step is step_uv[celsius] (None for the corner), with the loop's residual."""
    found = []
    for code, celsius in trim.POINTS:
        step = step_uv[celsius] * 1e-6
        shift = (trim.MIDDLE - code) * step
        # the loop settles at V(B) - V(A) = shift - forced, plus the OTA's own offset
        found.append((code, celsius, shift - trim.forced(code) + offset, vrefc, 0.0, 0.0))
    return found


def test_known_step():
    found = trim.figures(points({None: 600, -40: 612, 27: 600, 85: 591}))
    assert found["shift0_mv"] == pytest.approx(9.6)
    assert found["shift31_mv"] == pytest.approx(-9.0)
    assert found["range_mv"] == pytest.approx(9.0)
    assert found["step_m40_uv"] == pytest.approx(612)
    assert found["step_85_uv"] == pytest.approx(591)
    assert found["step_drift_pct"] == pytest.approx(2.0)


def test_offset_cancels():
    found = trim.figures(points({None: 600, -40: 600, 27: 600, 85: 600}, offset=3e-3))
    assert found["range_mv"] == pytest.approx(9.0)
    assert found["step_drift_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cold, hot", [(630, 600), (600, 630), (570, 600), (600, 570)])
def test_drift_takes_the_worst_end(cold, hot):
    found = trim.figures(points({None: 600, -40: cold, 27: 600, 85: hot}))
    assert found["step_drift_pct"] == pytest.approx(5.0)


def test_wrong_sign_fails():
    with pytest.raises(spice.SpiceError):
        trim.figures(points({None: -600, -40: -600, 27: -600, 85: -600}))


def test_false_points_fail():
    good = points({None: 600, -40: 600, 27: 600, 85: 600})
    for point in good:
        trim.check(point)
    code, celsius, input_v, vrefc, vi_error, gap = good[2]
    for bad in [(code, celsius, input_v, 0.92, vi_error, gap), (code, celsius, input_v, vrefc, 0.2, gap),
                (code, celsius, 6e-3, vrefc, vi_error, gap), (code, celsius, input_v, vrefc, vi_error, 5e-3)]:
        with pytest.raises(spice.SpiceError):
            trim.check(bad)


def test_missing_or_garbled_log_fails():
    line = "trim_point {} {} 1e-4 1.15 -6e-3 -1e-9"
    whole = "\n".join(line.format(code, "corner" if celsius is None else celsius) for code, celsius in trim.POINTS)
    assert len(trim.parse(whole)) == len(trim.POINTS)
    with pytest.raises(spice.SpiceError):
        trim.parse("\n".join(whole.split("\n")[:-1]))
    with pytest.raises(spice.SpiceError):
        trim.parse(whole.replace("trim_point 31 85", "trim_point 31 80"))
    with pytest.raises(ValueError):
        trim.parse(whole.replace("1.15", "nan?", 1).replace("1e-4", "x", 1))


def test_reach_and_step_stand_apart():
    every = points({None: 600, -40: 612, 27: 600, 85: 591})
    reach = trim.figures(every[:len(trim.REACH)])
    assert set(reach) == {"shift0_mv", "shift31_mv", "range_mv"}
    assert reach["range_mv"] == pytest.approx(9.0)
    step = trim.figures(every[len(trim.REACH):])
    assert set(step) == {"step_m40_uv", "step_27_uv", "step_85_uv", "step_drift_pct"}
    assert step["step_drift_pct"] == pytest.approx(2.0)
    with pytest.raises(spice.SpiceError):
        trim.figures(every[:2])

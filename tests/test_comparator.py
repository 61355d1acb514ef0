import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import comparator  # noqa: E402
import spice  # noqa: E402

VDD = 1.8


def log(trip, lines=None, balance="balance 6e-4 1.16 -1e-9", gap=0.0, high_above=True):
    """A run's log for a latch that flips at the input trip, with the bisection the deck performs."""
    def level(u):
        return VDD if (u > trip) == high_above else 3e-7

    rows = [balance]
    low, high = -comparator.WINDOW, comparator.WINDOW
    rows += [f"end_low {low:g} {gap:g} {level(low):g}", f"end_high {high:g} {gap:g} {level(high):g}"]
    low_level = level(low)
    for _ in range(comparator.HALVINGS):
        middle = (low + high) / 2
        rows.append(f"step {middle:g} {gap:g} {level(middle):g}")
        if level(middle) == low_level:
            low = middle
        else:
            high = middle
    rows = rows if lines is None else rows[:lines]
    return "\n".join(["Circuit: * latch offset from search trials", *rows, ""])


@pytest.mark.parametrize("trip", [-180e-6, -3e-6, 0.0, 42e-6, 240e-6])
@pytest.mark.parametrize("high_above", [True, False])
def test_finds_the_trip(trip, high_above):
    balance, trials = comparator.parse(log(trip, high_above=high_above), VDD)
    found = comparator.offset(balance, trials, VDD)
    assert found == pytest.approx(trip, abs=comparator.WINDOW / 2 ** comparator.HALVINGS)


def test_trip_outside_the_window_fails():
    balance, trials = comparator.parse(log(700e-6), VDD)
    with pytest.raises(spice.SpiceError):
        comparator.offset(balance, trials, VDD)


def test_missing_trials_fail():
    with pytest.raises(spice.SpiceError):
        comparator.parse(log(0.0, lines=6), VDD)
    with pytest.raises(spice.SpiceError):
        comparator.parse(log(0.0).replace("balance", "balanced"), VDD)


def test_undecided_latch_fails():
    text = log(0.0).replace(f"end_high {comparator.WINDOW:g} 0 1.8", f"end_high {comparator.WINDOW:g} 0 0.9")
    with pytest.raises(spice.SpiceError):
        comparator.parse(text, VDD)


@pytest.mark.parametrize("balance", ["balance 6e-4 0.92 -1e-9", "balance 6e-4 1.16 4e-3"])
def test_false_balance_fails(balance):
    parsed = comparator.parse(log(0.0, balance=balance), VDD)
    with pytest.raises(spice.SpiceError):
        comparator.offset(*parsed, VDD)


def test_unsettled_trial_fails():
    parsed = comparator.parse(log(0.0, gap=5e-3), VDD)
    with pytest.raises(spice.SpiceError):
        comparator.offset(*parsed, VDD)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import comparator  # noqa: E402
import spice  # noqa: E402

VDD = 1.8


def level(u, trip, high_above=True):
    return VDD if (u > trip) == high_above else 3e-7


def log(trip, lines=None, balance="balance 6e-4 1.16 -1e-9", gap=0.0, high_above=True):
    """A run's log for a latch that flips at the input trip, with the bisection the deck performs."""
    rows = [balance]
    low, high = -comparator.WINDOW, comparator.WINDOW
    for _ in range(comparator.HALVINGS):
        middle = (low + high) / 2
        decided = level(middle, trip, high_above)
        rows.append(f"step {middle:g} {gap:g} {decided:g}")
        if decided < VDD / 2:
            low = middle
        else:
            high = middle
    rows = rows if lines is None else rows[:lines]
    return "\n".join(["Circuit: * latch offset from search trials", *rows, ""])


def ends_log(ends, trip, high_above=True):
    """The run of the window's ends that main() makes where the bisection saw one side alone."""
    rows = ["balance 6e-4 1.16 -1e-9"]
    for name in ends:
        u = -comparator.WINDOW if name == "end_low" else comparator.WINDOW
        rows.append(f"{name} {u:g} 0 {level(u, trip, high_above):g}")
    return "\n".join(rows + [""])


def measure(trip, high_above=True):
    balance, trials = comparator.parse(log(trip, high_above=high_above), VDD)
    ends = comparator.unseen_ends(trials, VDD)
    if ends:
        _, end_trials = comparator.parse(ends_log(ends, trip, high_above), VDD, ends)
        trials = end_trials + trials
    return comparator.offset(balance, trials, VDD)


@pytest.mark.parametrize("trip", [-480e-6, -180e-6, -3e-6, 0.0, 42e-6, 240e-6, 490e-6])
def test_finds_the_trip(trip):
    assert measure(trip) == pytest.approx(trip, abs=comparator.WINDOW / 2 ** comparator.HALVINGS)


def test_ends_tried_only_where_one_side_is_unseen():
    assert comparator.unseen_ends(comparator.parse(log(-35e-6), VDD)[1], VDD) == []
    assert comparator.unseen_ends(comparator.parse(log(499e-6), VDD)[1], VDD) == ["end_high"]
    assert comparator.unseen_ends(comparator.parse(log(-499e-6), VDD)[1], VDD) == ["end_low"]


@pytest.mark.parametrize("trip", [700e-6, -700e-6])
def test_trip_outside_the_window_fails(trip):
    with pytest.raises(spice.SpiceError):
        measure(trip)


@pytest.mark.parametrize("trip", [-180e-6, 0.0, 240e-6])
def test_latch_the_wrong_way_round_fails(trip):
    with pytest.raises(spice.SpiceError):
        measure(trip, high_above=False)


def test_missing_trials_fail():
    with pytest.raises(spice.SpiceError):
        comparator.parse(log(0.0, lines=6), VDD)
    with pytest.raises(spice.SpiceError):
        comparator.parse(log(0.0).replace("balance", "balanced"), VDD)


def test_undecided_latch_fails():
    text = log(0.0).replace("step 0.00025 0 1.8", "step 0.00025 0 0.9")
    assert text != log(0.0)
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

"""Loop gain by Tian's method from two AC runs, and the phase margin at its unity crossing."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import spice


class LoopError(ValueError):
    pass


def tian(vx1, ix1, vx2, ix2):
    """Loop gain from the probe node's voltage and the probe source's current, with voltage (1) and current (2) injection.

    It is positive and real at low frequency for negative feedback, so the margin is 180 degrees plus its phase.
    """
    vx1, ix1, vx2, ix2 = (np.asarray(value, dtype=complex) for value in (vx1, ix1, vx2, ix2))
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_margin(frequency, gain):
    """(margin in degrees, unity frequency in Hz) at the first downward unity crossing of |gain|."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopError("a loop gain needs two or more frequencies, each with one value")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise LoopError("a loop gain's frequencies must rise and its values be finite")
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not positive: the feedback is not negative there")
    magnitude = np.abs(gain)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise LoopError("the loop gain never falls through unity in the swept range")
    index = crossings[0]
    # Interpolate on a log scale of frequency and magnitude; the phase is unwrapped across the sweep.
    share = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = math.exp(math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + at_unity), float(unity)


def read_runs(path):
    columns = spice.read_table(path)
    if len(columns) != 16:
        raise LoopError(f"{path} holds {len(columns)} columns, not the 16 of two probe runs")
    values = [np.asarray(columns[2 * index + 1]) for index in range(8)]
    return np.asarray(columns[0]), [values[2 * index] + 1j * values[2 * index + 1] for index in range(4)]


def figures(path, prefix=""):
    """{name: value} of the margin, unity frequency and DC gain of one probed loop."""
    frequency, probes = read_runs(path)
    gain = tian(*probes)
    margin, unity = phase_margin(frequency, gain)
    return {f"{prefix}pm_deg": margin, f"{prefix}unity_khz": unity / 1e3, f"{prefix}dc_gain_db": 20 * math.log10(abs(gain[0]))}


def main(names):
    """Each name is a run written as NAME.dat, whose figures are printed as NAME_pm_deg and so on; none means loop.dat."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    for name in names:
        found.update(figures(folder / f"{name}.dat", f"{name}_"))
    if not names:
        found = figures(folder / "loop.dat")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

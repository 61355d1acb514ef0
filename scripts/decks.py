"""Decks that the command benches run: the header and cells from the sign-off command, and the project's top level."""

import os
import re
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
LEAVES = ("core", "mirror", "vi", "ota", "dac", "latch", "startup", "filter", "buffer")


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def header():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def cells():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


# The calibration clock, 5 MHz
CLOCK = 200e-9
# The clock slicer of circuits/ctrl.sp, which a digital clock replaces
SLICER = re.compile(r"(?m)^ain \[%vd\(clk vss\) ([^\]]*)\]\n\+ \[clk_d ([^\]]*)\] ctrl_in$")


def top_level(run_folder, clock=None):
    """asstrim.sp with the leaf cells left to the sign-off netlist, and the logic's co-simulation linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the compiled logic is reached through a link with a plain name.

    clock = (first_rise, stop) feeds the logic a digital 5 MHz clock, rising at first_rise and every 200 ns after it
    up to stop, in place of the slicer on the clk pin, which nothing else in the IP reads; the bench then ties clk
    down. An analog clock's four corners a cycle are breakpoints, after each of which ngspice cuts its step to a
    tenth; they made about two thirds of a search's time points (doc/notes/ci-bench-time.md).
    """
    lines = []
    for line in (CIRCUITS / "asstrim.sp").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).stem in LEAVES:
            continue
        if match and Path(match[1]).stem == "ctrl":
            lines.append(_cosim(run_folder, clock))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def paced_clock(first_rise):
    """The logic's digital clock, and a sawtooth whose only use is a breakpoint on each rising edge.

    d_cosim runs the logic once an analog step has converged. An output on a clock edge inside a longer step then
    cuts the step back after the logic has moved on, and the co-simulation prints "time reversal" errors and lags
    the analog by a step. With a time point on every rising edge the outputs come at the end of a step.
    """
    return ["aclk [clk_d] ctrl_clock", '.model ctrl_clock d_source input_file="clock.txt"',
            f"vpace pace vss pwl(0 0 {CLOCK:g} 1) r=0 td={first_rise:.12g}", "rpace pace vss 1meg"]


def clock_edges(first_rise, stop):
    """The lines of a d_source file: low from time 0, then a rise at first_rise and each period after, up to stop."""
    lines = ["* time clk", "0 0s"]
    cycle = 0
    while first_rise + cycle * CLOCK < stop:
        rise = first_rise + cycle * CLOCK
        lines += [f"{rise:.12g} 1s", f"{rise + CLOCK / 2:.12g} 0s"]
        cycle += 1
    return "\n".join(lines) + "\n"


def _cosim(run_folder, clock=None):
    text = (CIRCUITS / "ctrl.sp").read_text().replace("$ROOT", str(ROOT))
    if clock is not None:
        first_rise, stop = clock
        slicer, count = SLICER.subn(lambda match: "\n".join([f"ain [{match[1]}]", f"+ [{match[2]}] ctrl_in",
                                                             *paced_clock(first_rise)]), text)
        if count != 1:
            raise spice.SpiceError("circuits/ctrl.sp has no clock slicer of the expected form to replace")
        text = slicer
        (Path(run_folder) / "clock.txt").write_text(clock_edges(first_rise, stop))
    for index, path in enumerate(re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)):
        link = Path(run_folder) / f"cosim{index}.vvp"
        link.unlink(missing_ok=True)
        if not Path(path).exists():
            raise spice.SpiceError(f"the compiled logic {path} is missing: run make rtl")
        link.symlink_to(path)
        text = text.replace(f'"{path}"', f'"./{link.name}"')
    return text


def bench_file(name):
    return (ROOT / "benches" / name).read_text()


def run(deck, name):
    """Run a whole deck (header and cells included by the caller) in the run folder; errors raise SpiceError."""
    return spice.run(deck, folder(), name, spiceinit=False)


def values(log):
    """{name: value} of the 'name = number' lines of a log."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", log):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]

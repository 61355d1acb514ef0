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


def top_level(run_folder):
    """asstrim.sp with the leaf cells left to the sign-off netlist, and the logic's co-simulation linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the compiled logic is reached through a link with a plain name.
    """
    lines = []
    for line in (CIRCUITS / "asstrim.sp").read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).stem in LEAVES:
            continue
        if match and Path(match[1]).stem == "ctrl":
            lines.append(_cosim(run_folder))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def _cosim(run_folder):
    text = (CIRCUITS / "ctrl.sp").read_text().replace("$ROOT", str(ROOT))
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

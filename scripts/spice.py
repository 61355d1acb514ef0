"""ngspice runs for the sizing aids and the fit, outside the sign-off command."""

import os
import re
import subprocess
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name, process, vdd, temperature, passive corner
CORNERS = {
    "tt": ("tt", 1.8, 27.0, "typ"),
    "ss_cold": ("ss", 1.62, -40.0, "high"),
    "ff_hot": ("ff", 1.98, 85.0, "low"),
}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class SpiceError(RuntimeError):
    pass


def model_lines(corner):
    """The kit's models at a corner, with the passive corner swapped in as the sign-off command does."""
    process, _, _, passive = CORNERS[corner]
    if passive == "typ":
        return f".lib {KIT_LIB} {process}\n"
    text = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", KIT_LIB.read_text(), re.S | re.M)[1]
    lines = []
    for line in text.split("\n"):
        line = line.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        line = line.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
        if line.startswith(".include "):
            line = f".include {KIT_LIB.parent / line.split()[1]}"
        if line.startswith("."):
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", spiceinit=True):
    """Run a deck in its own folder and return the log. Any ngspice error raises SpiceError.

    Under the sign-off command its own start-up file is kept (spiceinit=False); elsewhere one is written here.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if spiceinit:
        (folder / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # d_cosim's own messages where the logic and the analog fell out of step are errors as well
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small"
                       r"|.*XSPICE time is behind vtime|.*simulated event is in the past|.*impossible delay", line)]
    if done.returncode or bad:
        raise SpiceError(f"ngspice failed in {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def read_table(path):
    """Columns of a wrdata file, as lists of floats. wrdata repeats the sweep before every vector."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise SpiceError(f"{path} holds no data")
    width = {len(row) for row in rows}
    if len(width) != 1:
        raise SpiceError(f"{path} has rows of different lengths")
    return [list(column) for column in zip(*rows)]

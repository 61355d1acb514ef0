"""Datasheet plots from the bench folders of a sign-off run."""

import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

import calibration
import spice
import startup

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "asstrim.limits.toml"
LARGEST_PNG = 100_000
# Pixels of a plot at 100 dpi; one size keeps the pictures alike on the page
SIZE = (6.4, 3.6)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
# benches/startup.sp starts its supply ramp 1 us into the run
RAMP_START = 1e-6


class PlotError(ValueError):
    pass


def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def figures(path, names):
    """{name: value} of the named 'name = number' lines of a log, each of which must be there once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for name in names:
        words = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(words) != 1:
            raise PlotError(f"{path} prints {name} {len(words)} times, not once")
        try:
            found[name] = float(words[0])
        except ValueError:
            raise PlotError(f"{path}: {name} reads {words[0]!r}") from None
    return found


def table(path, width):
    """Columns of a wrdata file that must hold width columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        columns = spice.read_table(path)
    except (spice.SpiceError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if len(columns) != width:
        raise PlotError(f"{path} holds {len(columns)} columns, not {width}")
    return columns


# Temperature sweep of the held code

def held_sweep(folder):
    """(code, [(celsius, VREF)]) of a tempco point, from the logs of its held sweep."""
    folder = Path(folder)
    printed = figures(folder / "command.log", ["code", "vref_min_v", "vref_max_v"])
    code = int(printed["code"])
    curve = []
    for celsius in calibration.CELSIUS:
        # A point that landed on a false operating point was solved again 0.01 K away, and the last try is the one kept.
        tries = [folder / f"sweep{code}_{celsius + nudge:g}.log" for nudge in (0.0, *calibration.NUDGES)]
        present = [path for path in tries if path.is_file()]
        if not present:
            raise PlotError(f"{folder} has no sweep log of code {code} at {celsius:g} C")
        rows = re.findall(r"(?m)^sweep_point (\S+) (\S+)\s*$", present[-1].read_text())
        if len(rows) != 1:
            raise PlotError(f"{present[-1]} holds {len(rows)} sweep points, not one")
        try:
            curve.append((celsius, float(rows[0][0])))
        except ValueError:
            raise PlotError(f"{present[-1]}: the sweep point reads {rows[0][0]!r}") from None

    # The logs must give the extremes that the bench printed
    volts = [vref for _, vref in curve]
    if abs(min(volts) - printed["vref_min_v"]) > 5e-6 or abs(max(volts) - printed["vref_max_v"]) > 5e-6:
        raise PlotError(f"the sweep logs of {folder} span {min(volts):.6g} to {max(volts):.6g} V, but the bench "
                        f"printed {printed['vref_min_v']:.6g} to {printed['vref_max_v']:.6g} V")
    return code, curve


# Mismatch samples

def mismatch(folder):
    """([VREF after calibration], [VREF at code 16]) in mV, one a sample, from the bench's sample folders."""
    folder = Path(folder)
    samples = {}
    for path in folder.glob("*_sample_*"):
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if match:
            samples[int(match[1])] = path
    if not samples:
        raise PlotError(f"{folder} holds no mismatch sample")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"{folder} lacks samples: it holds {sorted(samples)}")
    calibrated, raw = [], []
    for number in sorted(samples):
        printed = figures(samples[number] / "command.log", ["vref_cal_mv", "vref_raw_mv"])
        calibrated.append(printed["vref_cal_mv"])
        raw.append(printed["vref_raw_mv"])
    return calibrated, raw


# Start-up transient

def startup_wave(folder):
    """(time, {saved vector: column}) of a start-up point's startup.dat."""
    columns = table(Path(folder) / "startup.dat", 2 * len(startup.SAVED))
    return columns[0], {name: columns[2 * index + 1] for index, name in enumerate(startup.SAVED)}


# Spectra

def spectrum(path):
    """(frequency, value) of a two-column wrdata file of an .ac or .noise sweep."""
    frequency, value = table(path, 2)
    if len(frequency) < 2 or any(f <= 0 for f in frequency) or frequency != sorted(frequency):
        raise PlotError(f"{path} is not a sweep of rising frequency")
    return frequency, value


def value_at(frequency, value, at):
    """The value at the sweep's point at frequency at, which the sweep must hold."""
    index = min(range(len(frequency)), key=lambda i: abs(frequency[i] - at))
    if abs(frequency[index] - at) > 1e-3 * at:
        raise PlotError(f"the sweep holds no point at {at:g} Hz")
    return value[index]


def noise_spectrum(folder):
    """(frequency, nV/rtHz) of a noise point, checked against the 10 kHz figure that the bench printed."""
    folder = Path(folder)
    frequency, volts = spectrum(folder / "noise.dat")
    printed = figures(folder / "command.log", ["vn_10k"])["vn_10k"]
    density = [v * 1e9 for v in volts]
    if abs(value_at(frequency, density, 1e4) - printed) > 1e-3 * printed:
        raise PlotError(f"{folder}: the spectrum at 10 kHz is not the printed {printed:g} nV/rtHz")
    return frequency, density


def rejection(folder):
    """(frequency, dB of rejection) of a psrr point, checked against the 1 kHz figure that the bench printed."""
    folder = Path(folder)
    frequency, gain_db = spectrum(folder / "psrr.dat")
    printed = figures(folder / "run.log", ["psrr_1k_db"])["psrr_1k_db"]
    rejection_db = [-g for g in gain_db]
    if abs(value_at(frequency, rejection_db, 1e3) - printed) > 0.01:
        raise PlotError(f"{folder}: the rejection at 1 kHz is not the printed {printed:g} dB")
    return frequency, rejection_db


# Plots

def pyplot():
    """matplotlib's pyplot on a file backend. It is imported here so that the readers above, and their tests,
    run on a machine without it (CI installs no matplotlib)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise PlotError(f"{path} is {path.stat().st_size} bytes, more than {LARGEST_PNG}")


def plot_tempco(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (code, curve) in sweeps.items():
        celsius, volts = zip(*curve)
        axes.plot(celsius, [v * 1e3 for v in volts], marker=".", color=COLOURS.get(corner),
                  label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after calibration, code held")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path)


def plot_startup(time, waves, ramp_us, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    microseconds = [t * 1e6 for t in time]
    upper.plot(microseconds, waves["v(vref)"], label="vref")
    upper.plot(microseconds, waves["v(xip.xanalog.vrefc)"], label="VREF_core", linewidth=0.8)
    upper.set_ylabel("V")
    upper.grid(alpha=0.3)
    upper.legend(fontsize="small", loc="lower right")
    upper.set_title(f"Start-up, {ramp_us:g} us supply ramp, tt")
    ramp_end = (RAMP_START + ramp_us * 1e-6) * 1e6
    for axes in (upper, lower):
        axes.axvline(ramp_end, color="grey", linestyle=":", linewidth=1)
    upper.annotate("ramp end", (ramp_end, 0.1), xytext=(3, 0), textcoords="offset points", fontsize="small")

    # The trim bits are logic levels of the kit's inverters, so they are sliced at half the final level
    high = max(waves["v(ready)"]) / 2
    codes = [sum(1 << bit for bit in range(5) if waves[f"v(trim{bit})"][index] > high) for index in range(len(time))]
    (code_line,) = lower.step(microseconds, codes, where="post", color="tab:green", label="trim code")
    lower.set_ylabel("code")
    lower.set_ylim(-1, 32)
    lower.set_xlabel("Time (us)")
    lower.grid(alpha=0.3)
    levels = lower.twinx()
    (ready_line,) = levels.plot(microseconds, waves["v(ready)"], color="tab:red", label="ready")
    levels.set_ylabel("ready (V)")
    lower.legend(handles=[code_line, ready_line], fontsize="small", loc="center right")
    save(figure, path)


def plot_noise(spectra, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, density) in spectra.items():
        axes.loglog(frequency, density, color=COLOURS.get(corner), label=corner)
    axes.plot([1e4], [250], marker="v", color="black", linestyle="none", label="limit at 10 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title("Noise at vref, logic idle, code 16")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    save(figure, path)


def plot_rejection(curves, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, rejection_db) in curves.items():
        axes.semilogx(frequency, rejection_db, color=COLOURS.get(corner), label=corner)
    axes.plot([1e3], [45], marker="^", color="black", linestyle="none", label="limit at 1 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Rejection from vdd to vref, code 16")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    save(figure, path)


def plot_mismatch(calibrated, raw, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    low, high = min(raw + calibrated), max(raw + calibrated)
    bins = [low + (high - low) * index / 24 for index in range(25)]
    axes.hist(raw, bins=bins, alpha=0.6, label=f"code 16, sigma {statistics.stdev(raw):.2f} mV")
    axes.hist(calibrated, bins=bins, alpha=0.6,
              label=f"after calibration, sigma {statistics.stdev(calibrated):.2f} mV")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"VREF of {len(raw)} mismatch samples, tt")
    axes.legend(fontsize="small")
    save(figure, path)


# Sources

def point_folder(runs, bench, point):
    """The first run folder that holds the bench's point."""
    for run in runs:
        folder = Path(run) / "spec" / bench / point
        if folder.is_dir():
            return folder
    raise PlotError(f"no run holds {bench}/{point} (looked in {', '.join(str(run) for run in runs)})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a sign-off output folder, such as build/signoff/asstrim")
    parser.add_argument("out", type=Path, help="the folder that takes the PNGs")
    parser.add_argument("--from", dest="extra", action="append", default=[], metavar="BENCH=RUN",
                        help="look for BENCH's points in RUN before the main run")
    args = parser.parse_args()
    runs = {}
    for item in args.extra:
        bench, _, run = item.partition("=")
        if not bench or not run:
            parser.error(f"--from takes BENCH=RUN, not {item!r}")
        runs.setdefault(bench, []).append(Path(run))

    def where(bench, point):
        return point_folder([*runs.get(bench, []), args.run], bench, point)

    args.out.mkdir(parents=True, exist_ok=True)
    names = corners()
    made = []

    folders = {corner: where("tempco", corner) for corner in names}
    plot_tempco({corner: held_sweep(folder) for corner, folder in folders.items()}, args.out / "vref-temperature.png")
    made.append(("vref-temperature.png", folders.values()))

    folder = where("startup", "tt_ramp_us_10")
    plot_startup(*startup_wave(folder), 10, args.out / "startup.png")
    made.append(("startup.png", [folder]))

    folders = {corner: where("noise", corner) for corner in names}
    plot_noise({corner: noise_spectrum(folder) for corner, folder in folders.items()}, args.out / "noise.png")
    made.append(("noise.png", folders.values()))

    folders = {corner: where("psrr", corner) for corner in names}
    plot_rejection({corner: rejection(folder) for corner, folder in folders.items()}, args.out / "psrr.png")
    made.append(("psrr.png", folders.values()))

    folder = where("mismatch", "")
    plot_mismatch(*mismatch(folder), args.out / "mismatch.png")
    made.append(("mismatch.png", [folder]))

    for name, sources in made:
        print(f"{args.out / name}: {', '.join(str(source) for source in sources)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"plots: {error}")

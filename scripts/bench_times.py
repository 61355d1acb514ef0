"""Run times of the benches in a signoff output folder, from the times of the files that each run leaves.

A command bench's folder holds command.log.cmd, written as the command starts, and command.log, closed as it ends.
Every ngspice run leaves its deck NAME.sp, written just before the run, and its log NAME.log, closed at its end.
A deck run again under the same name keeps only its last run, so a bench's time can exceed the sum of its runs.
"""

import argparse
import json
import sys
from pathlib import Path

# files of the sign-off command itself, not of a bench run
NOT_BENCHES = {"netlists", "cells", "spice", ".signoff"}


class TimesError(RuntimeError):
    pass


def span(start, end):
    """Seconds from start's modification to end's; a missing end or one older than its start is an error."""
    if not end.exists():
        raise TimesError(f"{start} has no {end.name}, so its run did not finish")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"{end} is older than {start}, so it belongs to an earlier run")
    return seconds


def ngspice_runs(point):
    """[(deck name, seconds)] of every deck in a bench point's folder, by start time."""
    runs = []
    for deck in sorted(point.glob("*.sp"), key=lambda path: path.stat().st_mtime):
        runs.append((deck.stem, span(deck, deck.with_suffix(".log"))))
    return runs


def bench_points(out):
    """[(bench, point, folder)] of every bench run under the output folder."""
    spec = out / "spec"
    if not spec.is_dir():
        raise TimesError(f"{out} holds no spec folder of bench runs")
    points = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            points.append((bench.name, point.name, point))
    if not points:
        raise TimesError(f"{spec} holds no bench run")
    return points


def times(out):
    """[(bench, point, seconds, [(run, seconds)])]. A command bench's time is its command's; a deck bench's is
    the sum of its decks."""
    out = Path(out)
    if not out.is_dir():
        raise TimesError(f"{out} is not a folder")
    found = []
    for bench, point, folder in bench_points(out):
        runs = ngspice_runs(folder)
        command = folder / "command.log.cmd"
        if command.exists():
            seconds = span(command, folder / "command.log")
        elif runs:
            seconds = sum(run for _, run in runs)
        else:
            raise TimesError(f"{folder} holds neither a command nor an ngspice deck")
        found.append((bench, point, seconds, runs))
    return found


def check_seconds(out):
    """{check: seconds} from the report of a whole run, where there is one."""
    report = Path(out) / "report.json"
    if not report.exists():
        return {}
    data = json.loads(report.read_text())
    checks = data.get("checks", {})
    items = checks.items() if isinstance(checks, dict) else ((check.get("name"), check) for check in checks)
    return {name: check["seconds"] for name, check in items if isinstance(check, dict) and "seconds" in check}


def table(found):
    lines = [f"{'bench':<20} {'point':<28} {'run':<16} {'s':>8}"]
    benches = {}
    for bench, point, seconds, runs in found:
        lines.append(f"{bench:<20} {point:<28} {'':<16} {seconds:8.1f}")
        for name, run in runs:
            lines.append(f"{'':<20} {'':<28} {name:<16} {run:8.1f}")
        benches[bench] = benches.get(bench, 0.0) + seconds
    lines.append("")
    for bench, seconds in benches.items():
        lines.append(f"{bench:<20} {'all points':<28} {'':<16} {seconds:8.1f}")
    lines.append(f"{'total':<20} {'':<28} {'':<16} {sum(benches.values()):8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="a signoff output folder, as given to --out")
    args = parser.parse_args()
    try:
        found = times(args.out)
        checks = check_seconds(args.out)
    except (TimesError, OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(table(found))
    for name, seconds in checks.items():
        print(f"check {name}: {seconds:.0f} s in report.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Box coefficient after calibration: the search at the corner's temperature, then VREF from -40 to 85 C with the code held."""

import argparse
import sys

import bandgap
import calibration


def curve_lines(point):
    """Printed figures of a held code's sweep over temperature."""
    celsius, volts = (list(column) for column in zip(*point.curve))
    return [f"vref_min_v = {min(volts):.7g}", f"vref_max_v = {max(volts):.7g}",
            f"box_ppm = {bandgap.box_ppm(celsius, volts):.5g}", f"nudged_points = {point.nudged}",
            f"bow_mv = {bandgap.bow_mv(celsius, volts):.4g}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=0.0, help="an OTA offset forced at its + input")
    parser.add_argument("--open-r3", action="store_true", help="the core without its curvature correction")
    args = parser.parse_args()
    found = calibration.search(args.offset_mv, args.open_r3)
    point = calibration.held([found.code], sweep=True, offset_mv=args.offset_mv, open_r3=args.open_r3)[found.code]
    print(f"code = {found.code}")
    print(f"droop_mv = {found.droop_mv:.4g}")
    print(f"vref_v = {point.vref:.7g}")
    print("\n".join(curve_lines(point)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Box coefficient after calibration: the search at the corner's temperature, then VREF from -40 to 85 C with the code held."""

import argparse
import sys

import bandgap
import calibration


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=0.0, help="an OTA offset forced at its + input")
    parser.add_argument("--open-r3", action="store_true", help="the core without its curvature correction")
    args = parser.parse_args()
    found = calibration.search(args.offset_mv, args.open_r3)
    point = calibration.held([found.code], sweep=True, offset_mv=args.offset_mv, open_r3=args.open_r3)[found.code]
    celsius, volts = zip(*point.curve)
    print(f"code = {found.code}")
    print(f"droop_mv = {found.droop_mv:.4g}")
    print(f"vref_v = {point.vref:.7g}")
    print(f"vref_min_v = {min(volts):.7g}")
    print(f"vref_max_v = {max(volts):.7g}")
    print(f"box_ppm = {bandgap.box_ppm(list(celsius), list(volts)):.5g}")
    print(f"nudged_points = {point.nudged}")
    print(f"bow_mv = {bandgap.bow_mv(list(celsius), list(volts)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

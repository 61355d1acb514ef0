"""One mismatch sample: VREF with the code that its own search selects, and at the middle code 16, and the ideal code."""

import sys

import calibration
import code_error


def main():
    found = calibration.search()
    ideal, points = calibration.ideal_code(found.code)
    if calibration.MIDDLE not in points:
        points.update(calibration.held([calibration.MIDDLE]))
    print("\n".join(code_error.code_lines(found.code, ideal)))
    print(f"vref_cal_mv = {points[found.code].vref * 1e3:.6g}")
    print(f"vref_raw_mv = {points[calibration.MIDDLE].vref * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

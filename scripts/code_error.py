"""The search's code error with an offset forced at the OTA's input pair: its code against the ideal one."""

import argparse
import os
import sys

import calibration


def code_lines(code, ideal):
    """The printed lines of a chosen code against the ideal one. code_error stays the absolute error, which the
    sign-off row bounds; code_error_signed is code less ideal, negative where the search chose low."""
    for name, value in (("code", code), ("ideal_code", ideal)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 31:
            raise ValueError(f"{name} {value!r} is not a trim code")
    return [f"code = {code}", f"ideal_code = {ideal}", f"code_error = {abs(code - ideal)}",
            f"code_error_signed = {code - ideal}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=None,
                        help="the forced offset; by default the bench's offset_mv parameter")
    args = parser.parse_args()
    offset = args.offset_mv
    if offset is None:
        if "SIGNOFF_OFFSET_MV" not in os.environ:
            print("no offset given: neither --offset-mv nor the bench parameter offset_mv", file=sys.stderr)
            return 2
        offset = float(os.environ["SIGNOFF_OFFSET_MV"])
    found = calibration.search(offset)
    ideal, _ = calibration.ideal_code(found.code, offset_mv=offset)
    print("\n".join(code_lines(found.code, ideal)))
    print(f"droop_mv = {found.droop_mv:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The search's code error with an offset forced at the OTA's input pair: its code against the ideal one."""

import argparse
import os
import sys

import calibration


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
    print(f"code = {found.code}")
    print(f"ideal_code = {ideal}")
    print(f"code_error = {abs(found.code - ideal)}")
    print(f"droop_mv = {found.droop_mv:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

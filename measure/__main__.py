"""Prints a bench's figures as 'name = value' lines"""

import argparse
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from .benches import BENCHES
from .phasor import MeasureError
from .raw import RawFileError, read_raw


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="figures of one bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.raw
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: error: give --raw or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{args.bench}.raw")

    try:
        print(f"measure: reading {path}", file=sys.stderr)
        figures = BENCHES[args.bench](read_raw(path))
    except (RawFileError, MeasureError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

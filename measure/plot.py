"""Plots phase error and amplitude against code from a phase_sweep raw file"""

import argparse
import sys

import numpy as np

from . import schedule
from .benches import phase_codes
from .phasor import MeasureError, code_errors, phase_deg
from .raw import RawFileError, read_raw


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot")
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="phase_sweep, extracted selector core, tt")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        print(f"reading {args.raw}")
        tones = phase_codes(read_raw(args.raw))
    except (RawFileError, MeasureError) as error:
        print(f"plot: error: {error}", file=sys.stderr)
        return 1
    codes = np.arange(schedule.CODES)
    errors = code_errors([phase_deg(a) for a in tones], schedule.STEP_DEG)
    amplitudes = 20 * np.log10(np.abs(tones) / np.abs(tones).max())

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(codes, errors, "o-", markersize=3)
    top.axhline(4, color="grey", linestyle="--", linewidth=0.8)
    top.axhline(-4, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("phase error (deg)")
    top.set_title(args.title)
    bottom.plot(codes, amplitudes, "o-", markersize=3)
    bottom.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("amplitude (dB re max)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}: max error {np.abs(errors).max():.2f} deg, spread {-amplitudes.min():.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Prints the ngspice analysis time of each bench of a sign-off run"""

import pathlib
import re
import sys

BUDGET_MINUTES = {"phase_sweep": 1.2, "mismatch": 1.2, "if_leakage": 0.8, "two_tone": 3.5, "if_sweep": 8.0}
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
POINTS = re.compile(r"Transient timepoints = (\d+)")


def main(folder):
    spec = pathlib.Path(folder) / "spec"
    logs = sorted(spec.glob("*/**/run.log"))
    if not logs:
        print(f"bench_times: error: no run.log under {spec}", file=sys.stderr)
        return 1
    totals = {}
    for log in logs:
        bench = log.relative_to(spec).parts[0]
        text = log.read_text(errors="replace")
        seconds = [float(value) for value in ANALYSIS.findall(text)]
        points = [int(value) for value in POINTS.findall(text)]
        entry = totals.setdefault(bench, [0, 0.0, 0, 0])
        entry[0] += 1
        if seconds:
            entry[1] += seconds[-1]
            entry[2] += points[-1] if points else 0
        else:
            entry[3] += 1
    print("bench CPU time (ngspice analysis), against the budget of tandem-vane architecture, Measurement")
    print(f"  {'bench':12s} {'runs':>5s} {'CPU-min':>8s} {'a run':>7s} {'budget':>6s} {'points':>9s}")
    for bench, (runs, seconds, points, missing) in sorted(totals.items()):
        timed = runs - missing
        each = seconds / 60 / timed if timed else float("nan")
        budget = BUDGET_MINUTES.get(bench, float("nan"))
        note = f"  ({missing} runs without a time)" if missing else ""
        print(f"  {bench:12s} {runs:5d} {seconds / 60:8.1f} {each:7.2f} {budget:6.1f} {points:9d}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tandem_vane"))

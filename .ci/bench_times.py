"""Prints the ngspice analysis time of each bench and fault run of the sign-off configurations"""

import pathlib
import re
import sys

BUDGET_MINUTES = {"phase_sweep": 1.2, "mismatch": 1.2, "if_leakage": 0.8, "two_tone": 3.5, "if_sweep": 8.0,
                  "model": 3.0, "rf_match": 0.1, "sign_sweep": 0.25, "mixer_two_tone": 1.0}
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
POINTS = re.compile(r"Transient timepoints = (\d+)")


def group_of(folder, run):
    """The configuration, the part (benches or a fault) and the bench of one run's folder."""
    parts = run.relative_to(folder).parts
    part = "benches" if parts[0] == "spec" else "/".join(parts[:2])
    return folder.name, part, parts[parts.index("spec") + 1]


def main(folders):
    totals = {}
    for folder in map(pathlib.Path, folders):
        # a deck bench leaves run.log, and the model bench one NAME.run.log for each of its simulations
        logs = sorted(log for log in folder.glob("**/*run.log") if "spec" in log.relative_to(folder).parts[:-1])
        if not logs:
            print(f"bench_times: error: no run.log under {folder}", file=sys.stderr)
            return 1
        runs = {}
        for log in logs:
            runs.setdefault(log.parent, []).append(log)

        # add up the runs of each group
        for run, run_logs in runs.items():
            seconds, points = [], []
            for log in run_logs:
                text = log.read_text(errors="replace")
                seconds += [float(value) for value in ANALYSIS.findall(text)][-1:]
                points += [int(value) for value in POINTS.findall(text)][-1:]
            entry = totals.setdefault(group_of(folder, run), [0, 0.0, 0, 0])
            entry[0] += 1
            if seconds:
                entry[1] += sum(seconds)
                entry[2] += sum(points)
            else:
                entry[3] += 1

    print("CPU time of each run (ngspice analysis), against the budget of tandem-vane architecture, Measurement")
    print(f"  {'configuration':14s} {'part':32s} {'bench':12s} {'runs':>5s} {'CPU-min':>8s} {'a run':>7s} "
          f"{'budget':>6s} {'points':>9s}")
    for (config, part, bench), (runs, seconds, points, missing) in sorted(totals.items()):
        timed = runs - missing
        each = seconds / 60 / timed if timed else float("nan")
        budget = BUDGET_MINUTES.get(bench, float("nan"))
        note = f"  ({missing} runs without a time)" if missing else ""
        print(f"  {config:14s} {part:32s} {bench:12s} {runs:5d} {seconds / 60:8.1f} {each:7.2f} {budget:6.1f} "
              f"{points:9d}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff/tandem_vane"]))

"""Crossed corners: their runs and their table"""

import argparse
import json
import os
import sys
import textwrap
import tomllib

from . import runs as runner

CONFIG = "benches/crossings.toml"
LIMITS = "signoff/tandem_vane.limits.toml"
OWN_ROWS = "signoff/tandem_vane.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"
BENCHES = ("two_tone", "phase_sweep")
LO_LOW = {"lo_cm": 1.35, "lo_amplitude": 0.225}
LO_SMALL = {"lo_amplitude": 0.225}

# LO port tolerances, run where each hurts most
LO_RUNS = [
    ("phase_sweep", "ss_cold", LO_LOW,
     "least selector tail headroom: the largest gate-source voltage, the lowest LO common mode and the "
     "smallest LO swing, with res high on the loads"),
    ("two_tone", "ss_cold", LO_LOW,
     "the same starved selector driving the mixer, where IIP3 is least at the locked corners"),
    ("two_tone", "ff_1v71_hot_low", LO_SMALL,
     "least conversion gain: the smallest LO swing where the quad gates already swing least"),
    ("phase_sweep", "ff_1v71_hot_low", LO_SMALL,
     "the selector and quad-gate swings behind that conversion gain"),
]

# columns: figure, heading
COLUMNS = [
    ("phase_sweep.phase_error_max_deg", "Phase error (deg)"),
    ("phase_sweep.amplitude_spread_db", "Amplitude spread (dB)"),
    ("phase_sweep.lo_disturbance_deg", "LO disturbance (deg)"),
    ("phase_sweep.power_mw", "Power (mW)"),
    ("two_tone.iip3_dbm", "IIP3 (dBm)"),
    ("two_tone.conversion_gain_db", "Conversion gain (dB)"),
    ("phase_sweep.sel_swing_min_mv", "Selector swing, least (mV)"),
    ("phase_sweep.qg_swing_min_mv", "Quad-gate swing, least (mV)"),
    ("phase_sweep.unsettled_windows", "Unsettled windows, phase_sweep"),
    ("two_tone.unsettled_windows", "Unsettled windows, two_tone"),
]


def crossings(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["corner"]


def runs(config=CONFIG):
    """Every run as (name, bench, corner, parameters, reason), longest bench first."""
    found = []
    for bench in BENCHES:
        for corner in crossings(config):
            found.append((f"{bench}_{corner['name']}", bench, corner["name"], {}, ""))
    for bench, corner, params, reason in LO_RUNS:
        suffix = "_".join(f"{key}_{value}" for key, value in sorted(params.items()))
        found.append((f"{bench}_{corner}_{suffix}", bench, corner, params, reason))
    found.sort(key=lambda run: BENCHES.index(run[1]))
    return found


def command(bench, corner, params, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", out]
    for key, value in sorted(params.items()):
        words += ["--at", f"{key}={value}"]
    return words


def run_all(jobs, out=OUT):
    todo = []
    for name, bench, corner, params, reason in runs():
        folder = os.path.join(out, name)
        todo.append({"name": name, "bench": bench, "corner": corner, "params": params, "reason": reason,
                     "command": command(bench, corner, params, folder), "out": folder})
    runner.run_all(todo, jobs, out, CONFIG, "crossings")
    return 0


def read_run(entry):
    """Figures of one run, named BENCH.FIGURE, its CPU seconds and timepoints, and its failure, if any."""
    bench = entry["bench"]
    wanted = [figure.split(".", 1)[1] for figure, _ in COLUMNS if figure.startswith(bench + ".")]
    figures, cpu, points, failure = runner.read_run(entry, bench, wanted)
    if failure is None and entry.get("exit") != 0:
        # a missed row alone may end signoff sim with a non-zero exit, and is judged in the table
        logs, posts = runner.run_logs(entry, bench)
        error = runner.last_error(entry, logs + posts, default=None)
        if error:
            failure = f"exit {entry.get('exit')}; {error}"
    return {f"{bench}.{name}": value for name, value in figures.items()}, cpu, points, failure


def limits(paths=(LIMITS, OWN_ROWS)):
    """Binding bound of each figure as {figure: (kind, value, corners)}, the project's own rows included."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    bounds = {}
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        kind = "max" if "max" in row else "min"
        bounds[row["figure"]] = (kind, row[kind], row.get("corners"))
    return bounds


def judge(value, bound):
    kind, limit, corners = bound
    if corners:
        return "", f"{'at most' if kind == 'max' else 'at least'} {limit:g} at {', '.join(corners)} only"
    missed = value > limit if kind == "max" else value < limit
    return (" (miss)" if missed else ""), f"{'at most' if kind == 'max' else 'at least'} {limit:g}"


def crossing_label(corner, params):
    words = [corner["name"], f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"]
    words[-1] += f", res and cap {corner.get('res', 'typical')}"
    if params:
        words.append("LO " + ", ".join(
            f"{value:g} V common mode" if key == "lo_cm" else f"{1e3 * value:g} mV amplitude"
            for key, value in sorted(params.items())))
    return words


def table(out=OUT, doc=DOC):
    path = os.path.join(out, "runs.json")
    if not os.path.isfile(path):
        print(f"crossings: error: no {path}; run make crossings first", file=sys.stderr)
        return 1
    with open(path) as handle:
        manifest = json.load(handle)
    corners = {corner["name"]: corner for corner in crossings()}
    with open(LIMITS, "rb") as handle:
        corners.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    bounds = limits()

    # group the runs by crossing
    rows, order, failures, cpu_rows = {}, [], [], []
    for entry in manifest["runs"]:
        key = (entry["corner"], json.dumps(entry["params"], sort_keys=True))
        if key not in rows:
            rows[key] = {}
            order.append(key)
        figures, cpu, points, failure = read_run(entry)
        rows[key][entry["bench"]] = (figures, failure)
        if failure:
            failures.append((entry["name"], failure))
        cpu_rows.append((entry["name"], cpu, points, f"failed, exit {entry['exit']}" if failure else f"ran, exit {entry['exit']}"))
    expected = {(bench, corner, json.dumps(params, sort_keys=True)) for _, bench, corner, params, _ in runs()}
    present = {(entry["bench"], entry["corner"], json.dumps(entry["params"], sort_keys=True))
               for entry in manifest["runs"]}
    for bench, corner, params in sorted(expected - present):
        failures.append((f"{bench}_{corner}", "listed but never run"))
        key = (corner, params)
        if key not in rows:
            rows[key] = {}
            order.append(key)
        rows[key][bench] = ({}, "never run")
    order.sort(key=lambda key: (key[1] != "{}", list(corners).index(key[0]) if key[0] in corners else 99))

    misses = []
    lines = [
        "..  Generated by python3 -m measure.crossings table; edit measure/crossings.py, not this file.",
        "",
        "Crossed corners",
        "===============",
        "",
        "The sign-off judges the element at four corners. These runs take it through the crossings of process,",
        "supply, temperature and passives that *tandem-vane architecture* (Sign-off) lists, and through the LO",
        "port's tolerances of *tandem-vane architecture* (Ports). ``phase_sweep`` covers the selector core, the",
        "bias bank and the sign stage, and ``two_tone`` covers the mixer. Each run is one ``signoff sim`` of",
        "``benches/crossings.toml``, which adds these crossings as corners to the sign-off configuration, so the",
        "runs use the sign-off's own cells and benches. No crossing gates CI. ``make crossings`` repeats every",
        "run, and ``python3 -m measure.crossings table`` then writes this page from them.",
        "",
    ] + textwrap.wrap(
        f"Every figure below comes from {runner.simulated(manifest, 'two_tone')}, as the sign-off configuration "
        f"simulates them, made by ``make crossings`` at commit {manifest['commit']} with configuration "
        f"``{manifest['config']}``, one ``signoff sim`` a run as listed under Runs. A figure that misses the "
        "specification's limit is marked (miss), and a run that failed shows as failed.", 104) + [
        "",
        "Figures",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
    ]
    for figure, heading in COLUMNS:
        bound = bounds.get(figure)
        limit = f", {judge(0.0, bound)[1]}" if bound else ""
        lines.append(f"     - {heading}{limit}")
    for key in order:
        corner_name, params = key
        corner = corners.get(corner_name, {"name": corner_name, "process": "?", "vdd": 0, "temp": 0})
        label = crossing_label(corner, json.loads(params))
        lines.append(f"   * - {label[0]} ({'; '.join(label[1:])})")
        for figure, _ in COLUMNS:
            bench = figure.split(".")[0]
            if bench not in rows[key]:
                lines.append("     - not run")
                continue
            figures, failure = rows[key][bench]
            if failure:
                lines.append("     - failed")
                continue
            value = figures[figure]
            mark = judge(value, bounds[figure])[0] if figure in bounds else ""
            if mark:
                misses.append(f"{'; '.join([label[0]] + label[2:])} {figure} = {value:.4g}")
            if figure.endswith("_windows"):
                lines.append(f"     - {value:.0f}{mark}")
            else:
                lines.append(f"     - {value:.3f}{mark}" if abs(value) < 100 else f"     - {value:.1f}{mark}")
    lines += ["", "Misses and failures", "-------------------", ""]
    if not misses and not failures:
        lines.append("Every run finished, and every figure meets its limit.")
    for text in misses:
        lines.append(f"- miss: {text}")
    for name, text in failures:
        lines.append(f"- failed: ``{name}``, {text}")

    lines += ["", "LO tolerance runs", "-----------------", "",
              "The LO port runs at most four times at the edges of its tolerances. They are chosen as follows.", ""]
    for bench, corner, params, reason in LO_RUNS:
        label = crossing_label(corners.get(corner, {"name": corner, "process": "?", "vdd": 0, "temp": 0}), params)
        lines.append(f"- ``{bench}`` at {label[0]} ({'; '.join(label[1:])}), {reason}.")

    lines += ["", "Runs", "----", "",
              "CPU time is ngspice's total analysis time in each run's log.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Run", "     - Command", "     - CPU (s)", "     - Timepoints", "     - Result"]
    commands = {entry["name"]: entry["command"] for entry in manifest["runs"]}
    for name, cpu, points, result in cpu_rows:
        lines += [f"   * - {name}", f"     - ``{commands[name]}``",
                  f"     - {cpu:.0f}" if cpu is not None else "     - none",
                  f"     - {points}" if points is not None else "     - none", f"     - {result}"]
    with open(doc, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"crossings: wrote {doc}, {len(misses)} misses, {len(failures)} failures")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    sub = parser.add_subparsers(dest="step", required=True)
    start = sub.add_parser("run", help="run phase_sweep and two_tone at every crossing")
    start.add_argument("-j", "--jobs", type=int, default=3)
    sub.add_parser("table", help=f"collect every figure into {DOC}")
    sub.add_parser("list", help="print the runs and their commands")
    args = parser.parse_args(argv)
    if args.step == "run":
        return run_all(args.jobs)
    if args.step == "list":
        for name, bench, corner, params, _ in runs():
            print(" ".join(command(bench, corner, params, os.path.join(OUT, name))))
        return 0
    return table()


if __name__ == "__main__":
    sys.exit(main())

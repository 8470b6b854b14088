"""Mismatch sweep of the model over 32 codes"""

import argparse
import contextlib
import io
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from measure import benches, schedule
from measure.phasor import MeasureError, code_errors, phase_deg, worst, wrap_deg
from measure.raw import RawFileError, read_raw

from . import parameters, runs
from .deck import SimulationError, compose, run

CONFIG = "benches/model_mismatch.toml"
SIGNOFF = "signoff/tandem_vane.toml"
BENCH = "model_blocks"
CORNER = "tt"
OUT = "build/model_mismatch"
DOC = "doc/model_mismatch.rst"
PLOT = "doc/model_mismatch.png"
SAMPLES = 30
DRAWS = 1000
SEED = 1
METHODS = ("covariance", "independent")
OSDI = os.path.join("build", "model", "tandem_vane.osdi")


# parameters as vectors

def names():
    """Name of each entry of a parameter vector."""
    found = []
    for unit, pair in schedule.UNITS:
        found += [f"{unit}{pair}.gain", f"{unit}{pair}.phase", f"{unit}{pair}.weight"]
    return found + ["sign.gain_a", "sign.phase_a", "sign.gain_b", "sign.phase_b", "line.c", "line.g"]


def is_phase(name):
    return ".phase" in name


def to_vector(result):
    values = []
    for unit in result.units:
        values += [unit.gain, unit.phase, unit.weight]
    values += [result.sign_gain_a, result.sign_phase_a, result.sign_gain_b, result.sign_phase_b,
               result.line_c, 1.0 / result.line_r]
    return np.array(values, dtype=float)


def from_vector(values):
    values = np.asarray(values, dtype=float)
    if values.size != len(names()):
        raise MeasureError(f"a parameter vector holds {len(names())} entries, not {values.size}")
    units = [parameters.Unit(f"{unit}{pair}", *values[3 * index:3 * index + 3])
             for index, (unit, pair) in enumerate(schedule.UNITS)]
    rest = values[3 * len(schedule.UNITS):]
    return parameters.Parameters(units, rest[0], rest[1], rest[2], rest[3], rest[4], 1.0 / rest[5])


def deviations(samples, nominal):
    """Each sample's parameters less the nominal fit, phases wrapped."""
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (len(names()),) or samples.shape[1:] != nominal.shape or samples.shape[0] < 2:
        raise MeasureError(f"need at least two samples of {len(names())} parameters, got {samples.shape}")
    difference = samples - nominal
    phases = np.array([is_phase(name) for name in names()])
    difference[:, phases] = wrap_deg(difference[:, phases])
    return difference


def sigmas(difference):
    """Root-mean-square spread of each parameter about the nominal fit."""
    return np.sqrt(np.mean(np.asarray(difference) ** 2, axis=0))


def draw(nominal, difference, count, seed, method):
    """Parameter vectors drawn about the nominal fit.

    covariance: Gaussian with the samples' own second moments about the nominal fit, drawn as random
    combinations of the sample deviations, so every correlation between parameters is kept.
    independent: each parameter alone, Gaussian with its own sigma."""
    generator = np.random.default_rng(seed)
    difference = np.asarray(difference, dtype=float)
    if method == "covariance":
        weights = generator.standard_normal((count, difference.shape[0]))
        return nominal + weights @ difference / np.sqrt(difference.shape[0])
    if method == "independent":
        return nominal + generator.standard_normal((count, nominal.size)) * sigmas(difference)
    raise MeasureError(f"unknown draw method {method}")


def code_sigmas(errors):
    """Sigma of each code's error over the draws, about its mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] != schedule.CODES:
        raise MeasureError(f"need at least two draws of {schedule.CODES} code errors, got {errors.shape}")
    return errors.std(axis=0, ddof=1)


# the model's runs

def simulate(task):
    """Runs the model over 32 codes with one parameter set, returning the phasors and unsettled windows."""
    folder, values, vdd = task
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_parameters.spice"), "w") as handle:
        handle.write(parameters.model_cards(from_vector(values), vdd))
    with contextlib.redirect_stdout(io.StringIO()):
        raw = run(compose("benches/model.sp", folder, osdi=os.path.abspath(OSDI)), "model.raw")
    windows = benches.phase_windows(read_raw(raw))
    os.remove(raw)
    return [window.amplitude for window in windows], sum(not window.settled for window in windows)


def simulate_all(tasks, jobs, label):
    """Every task through the model, jobs at a time, in task order."""
    results = []
    pool = ProcessPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(simulate, task) for task in tasks]
        for future in futures:
            results.append(future.result())
            if len(results) % 100 == 0 or len(results) == len(tasks):
                print(f"mismatch: {label}: {len(results)} of {len(tasks)} model runs", flush=True)
    finally:
        # stop at the first failure instead of running the rest
        pool.shutdown(cancel_futures=True)
    return results


def errors_of(phasors):
    return code_errors([phase_deg(a) for a in phasors], schedule.STEP_DEG)


# steps

def blocks(out, jobs):
    """Nominal and mismatch block runs at tt, and the transistors' own mismatch rows."""
    manifest = {"commit": runs.commit(), "samples": SAMPLES}
    manifest["nominal"] = runs.sim(CONFIG, BENCH, CORNER, os.path.join(out, "blocks_nominal"), samples=0)
    manifest["blocks"] = runs.sim(CONFIG, BENCH, CORNER, os.path.join(out, "blocks"), samples=SAMPLES, jobs=jobs)
    manifest["transistors"] = runs.sim(SIGNOFF, "mismatch", CORNER, os.path.join(out, "transistors"),
                                       samples=SAMPLES, jobs=jobs)
    with open(os.path.join(out, "blocks.json"), "w") as handle:
        json.dump(manifest, handle, indent=1)
    print(f"mismatch: wrote {out}/blocks.json")


def read_blocks(out):
    """Nominal vector, sample vectors and seeds, and the transistors' errors by seed."""
    nominal_folder, = runs.run_folders(os.path.join(out, "blocks_nominal"), BENCH)
    nominal, vdd = parameters.read_cards(os.path.join(nominal_folder, "model_parameters.spice"))
    samples, seeds = [], []
    for folder in runs.run_folders(os.path.join(out, "blocks"), BENCH):
        result, _ = parameters.read_cards(os.path.join(folder, "model_parameters.spice"))
        samples.append(to_vector(result))
        seeds.append(runs.seed(folder))
    if len(samples) != SAMPLES:
        raise MeasureError(f"{len(samples)} block-run samples, not {SAMPLES}")

    transistors = {}
    for folder in runs.run_folders(os.path.join(out, "transistors"), "mismatch"):
        figures = runs.read_figures(os.path.join(folder, "post.log"))
        try:
            transistors[runs.seed(folder)] = [figures[f"error_code{code}_deg"] for code in benches.MISMATCH_CODES]
        except KeyError as error:
            raise MeasureError(f"{folder}/post.log has no {error}") from None
    if len(transistors) != SAMPLES:
        raise MeasureError(f"{len(transistors)} transistor mismatch samples, not {SAMPLES}")
    return to_vector(nominal), vdd, np.array(samples), seeds, transistors


def sweep(out, jobs, draws, seed):
    start = time.monotonic()
    cpu = runs.child_cpu()
    nominal, vdd, samples, seeds, transistors = read_blocks(out)
    difference = deviations(samples, nominal)
    print(f"mismatch: {len(samples)} block-run samples, seeds {min(seeds)} to {max(seeds)}", flush=True)

    # run the nominal fit and each sample's own fit
    folder = os.path.join(out, "draws")
    tasks = [(os.path.join(folder, "nominal"), nominal, vdd)]
    tasks += [(os.path.join(folder, f"seed{sample_seed:03d}"), values, vdd)
              for sample_seed, values in zip(seeds, samples)]
    fitted = simulate_all(tasks, jobs, "fitted samples")
    nominal_errors = errors_of(fitted[0][0])
    fitted_errors = np.array([errors_of(phasors) for phasors, _ in fitted[1:]])
    unsettled = sum(count for _, count in fitted)

    # draw about the nominal fit and run each draw
    results = {}
    for method in METHODS:
        vectors = draw(nominal, difference, draws, seed, method)
        bad = [name for name, low in zip(names(), vectors.min(axis=0))
               if not is_phase(name) and name != "line.g" and low <= 0]
        if bad:
            raise MeasureError(f"{method} draws make {', '.join(bad)} zero or negative")
        tasks = [(os.path.join(folder, method, f"{index:04d}"), values, vdd) for index, values in enumerate(vectors)]
        outcome = simulate_all(tasks, jobs, method)
        unsettled += sum(count for _, count in outcome)
        errors = np.array([errors_of(phasors) for phasors, _ in outcome])
        results[method] = {"sigma_deg": code_sigmas(errors).tolist(),
                           "mean_deg": errors.mean(axis=0).tolist(),
                           "worst_abs_deg": np.abs(errors).max(axis=0).tolist()}

    record = {"commit": runs.commit(), "draws": draws, "seed": seed, "samples": len(samples), "seeds": seeds,
              "parameters": names(), "nominal": nominal.tolist(), "deviations": difference.tolist(),
              "nominal_errors_deg": nominal_errors.tolist(), "fitted_errors_deg": fitted_errors.tolist(),
              "transistors_deg": {str(key): value for key, value in transistors.items()},
              "methods": results, "unsettled_windows": int(unsettled),
              "cpu_s": round(runs.child_cpu() - cpu, 1), "wall_s": round(time.monotonic() - start, 1)}
    with open(os.path.join(out, "blocks.json")) as handle:
        record["runs"] = json.load(handle)
    with open(os.path.join(out, "mismatch.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"mismatch: {len(METHODS) * draws + len(fitted)} model runs, {record['cpu_s']:.0f} CPU-s, "
          f"{record['wall_s']:.0f} s; wrote {out}/mismatch.json", flush=True)


# the page and its plot

def report(out, doc, plot):
    path = os.path.join(out, "mismatch.json")
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing; run the blocks and sweep steps first")
    with open(path) as handle:
        record = json.load(handle)
    if record["parameters"] != names():
        raise MeasureError(f"{path} holds another parameter list")
    nominal = np.array(record["nominal"])
    difference = np.array(record["deviations"])
    spread = sigmas(difference)
    blocks_run = record["runs"]
    seeds = record["seeds"]
    transistors = np.array([record["transistors_deg"][str(sample_seed)] for sample_seed in sorted(seeds)])
    transistor_sigma = transistors.std(axis=0, ddof=1)
    fitted = np.array(record["fitted_errors_deg"])
    fitted_by_seed = dict(zip(seeds, fitted))
    paired = np.array([fitted_by_seed[sample_seed][list(benches.MISMATCH_CODES)] for sample_seed in sorted(seeds)])
    sigma = {method: np.array(record["methods"][method]["sigma_deg"]) for method in METHODS}
    worst_code = {method: worst(sigma[method]) for method in METHODS}
    fitted_sigma = fitted.std(axis=0, ddof=1)
    index = {name: position for position, name in enumerate(names())}

    phase_columns = [index[f"{unit}{pair}.phase"] for unit, pair in schedule.UNITS]
    common_phase = difference[:, phase_columns].mean(axis=1)
    unit_phase_rms = np.sqrt(np.mean(difference[:, phase_columns] ** 2))
    common_phase_rms = np.sqrt(np.mean(common_phase ** 2))
    residual_phase_rms = np.sqrt(np.mean((difference[:, phase_columns] - common_phase[:, None]) ** 2))

    def percent(name):
        return 100 * spread[index[name]] / abs(nominal[index[name]])

    def product_percent(unit):
        gain, weight = index[f"{unit}.gain"], index[f"{unit}.weight"]
        product = (nominal[gain] + difference[:, gain]) * (nominal[weight] + difference[:, weight])
        return 100 * np.sqrt(np.mean((product / (nominal[gain] * nominal[weight]) - 1) ** 2))

    lines = [f"..  Generated by python3 -m model.mismatch report; edit model/mismatch.py, not this file.", "",
             "Model mismatch sweep", "====================", "",
             "The Verilog-A model carries the element's mismatch sweep over all 32 codes, which the transistors "
             "only run at four codes in the sign-off. Its parameter spreads come from the block runs of the model "
             "bench with the PDK's mismatch switched on, fitted exactly as the model bench fits them, on the "
             "extracted selector core with the schematic bias bank and sign stage. The model is then run over "
             "its 32 codes for each parameter set drawn from those spreads, and each code's error is measured "
             "with the common offset removed, as the phase sweep measures it. No figure on this page gates CI. "
             "``make model-mismatch`` repeats every run and rewrites this page and its plot.", "",
             "Runs", "----", "",
             "Every figure below comes from the steps of ``make model-mismatch`` listed here, at the typical "
             "corner (tt, 1.8 V, 27 C). The block runs and the transistors' mismatch rows use the sign-off's "
             "fixed seeds.", ""]
    block_commit = blocks_run["commit"]
    run_rows = [
        ["Nominal fit", f"``{blocks_run['nominal']['command']}``", block_commit, "1, mismatch off",
         f"{blocks_run['nominal']['cpu_s']:.0f}", f"{blocks_run['nominal']['wall_s']:.0f}"],
        ["Block runs with mismatch", f"``{blocks_run['blocks']['command']}``", block_commit,
         f"{record['samples']}, seeds {min(seeds)} to {max(seeds)}",
         f"{blocks_run['blocks']['cpu_s']:.0f}", f"{blocks_run['blocks']['wall_s']:.0f}"],
        ["Transistors' mismatch rows", f"``{blocks_run['transistors']['command']}``", block_commit,
         f"{record['samples']}, seeds {min(seeds)} to {max(seeds)}",
         f"{blocks_run['transistors']['cpu_s']:.0f}", f"{blocks_run['transistors']['wall_s']:.0f}"],
        ["Model draws", f"``python3 -m model.mismatch sweep --draws {record['draws']} --seed {record['seed']}``",
         record["commit"],
         f"{len(METHODS)} x {record['draws']} draws and {1 + record['samples']} fits, numpy seed {record['seed']}",
         f"{record['cpu_s']:.0f}", f"{record['wall_s']:.0f}"]]
    lines += runs.list_table(["Step", "Command", "Commit", "Samples", "CPU (s)", "Wall (s)"], run_rows) + [""]

    lines += ["Parameter spreads", "-----------------", "",
              "Each spread is the root-mean-square deviation of the block-run samples from the nominal fit. "
              "Gains and weights are given in percent of their nominal value. A unit's gain is fitted as its "
              "response in the unit run over its tail weight from the bias-bank run, and the model only uses "
              "their product, so the product's spread is the one that moves the output. "
              f"Of the units' phase spread ({unit_phase_rms:.4f} deg RMS over the 18 units), "
              f"{common_phase_rms:.4f} deg is common to all of them in each sample, and leaves with the "
              f"common offset of the 32 codes. What is left differs from unit to unit and is "
              f"{residual_phase_rms:.4f} deg RMS.", ""]
    unit_rows = []
    for unit, pair in schedule.UNITS:
        name = f"{unit}{pair}"
        unit_rows.append([name, f"{percent(name + '.gain'):.3f}", f"{spread[index[name + '.phase']]:.4f}",
                          f"{percent(name + '.weight'):.3f}", f"{product_percent(name):.3f}"])
    lines += runs.list_table(["Unit", "Gain (%)", "Phase (deg)", "Tail weight (%)", "Gain x weight (%)"],
                             unit_rows) + [""]
    other_rows = [["Sign stage gain, straight", f"{percent('sign.gain_a'):.3f} %"],
                  ["Sign stage phase, straight", f"{spread[index['sign.phase_a']]:.4f} deg"],
                  ["Sign stage gain, crossed", f"{percent('sign.gain_b'):.3f} %"],
                  ["Sign stage phase, crossed", f"{spread[index['sign.phase_b']]:.4f} deg"],
                  ["LO pin capacitance", f"{percent('line.c'):.3f} %"],
                  ["LO pin conductance", f"{percent('line.g'):.3f} %"]]
    lines += runs.list_table(["Parameter", "Sigma"], other_rows) + [""]

    lines += ["Draws", "-----", "",
              f"Each method draws {record['draws']} parameter sets about the nominal fit with numpy's default "
              f"generator and seed {record['seed']}. The covariance draw is the one to use. It takes each set "
              f"as the nominal fit plus a Gaussian combination of the {record['samples']} sample deviations, "
              f"scaled by the inverse square root of their count, so the draws have the samples' own second "
              f"moments about the nominal fit and keep every correlation between the parameters, such as the "
              f"gain and tail weight of one unit. The independent draw gives each parameter its own Gaussian "
              f"with the sigma above and no correlation. It loses the anticorrelation of gain and weight and "
              f"spreads the common part of the unit phases from unit to unit, so it reads several times "
              f"pessimistic and is shown only to make that plain. The {record['samples']} fits column runs "
              f"the model once with each sample's own fit, with no drawing at all.", "",
              "Results", "-------", "",
              f"The error of each code is measured as in the sign-off's phase sweep, with the common offset "
              f"of the 32 codes removed, and its sigma is taken about its mean over the draws. The worst code "
              f"of the covariance draw is code {worst_code['covariance'][0]} with "
              f"{worst_code['covariance'][1]:.4f} deg, and of the independent draw code "
              f"{worst_code['independent'][0]} with {worst_code['independent'][1]:.4f} deg. The specification's "
              f"limit on the mismatch sigma is 1.5 deg. {record['unsettled_windows']} of the model's windows "
              f"were unsettled.", ""]
    code_rows = []
    for code in range(schedule.CODES):
        row = [str(code), f"{record['nominal_errors_deg'][code]:.4f}", f"{sigma['covariance'][code]:.4f}",
               f"{sigma['independent'][code]:.4f}", f"{fitted_sigma[code]:.4f}"]
        if code in benches.MISMATCH_CODES:
            row.append(f"{transistor_sigma[benches.MISMATCH_CODES.index(code)]:.4f}")
        else:
            row.append("")
        code_rows.append(row)
    lines += runs.list_table(["Code", "Nominal error (deg)", "Sigma, covariance draw (deg)",
                              "Sigma, independent draw (deg)", f"Sigma, {record['samples']} fits (deg)",
                              f"Sigma, transistors (deg)"], code_rows) + [""]

    # set each seed's fit against its transistor sample
    difference_paired = paired - transistors
    correlation = [float(np.corrcoef(paired[:, k], transistors[:, k])[0, 1])
                   for k in range(len(benches.MISMATCH_CODES))]
    slope = [float(np.polyfit(transistors[:, k], paired[:, k], 1)[0]) for k in range(len(benches.MISMATCH_CODES))]
    ratio = [sigma["covariance"][code] / transistor_sigma[k] for k, code in enumerate(benches.MISMATCH_CODES)]
    mean_paired = difference_paired.mean(axis=0)
    rms_paired = np.sqrt(np.mean(difference_paired ** 2, axis=0))
    codes_mostly_mean = [str(code) for k, code in enumerate(benches.MISMATCH_CODES)
                         if mean_paired[k] ** 2 > 0.5 * rms_paired[k] ** 2]
    mostly_mean = ("code " + codes_mostly_mean[0] if len(codes_mostly_mean) == 1 else
                   "codes " + ", ".join(codes_mostly_mean[:-1]) + " and " + codes_mostly_mean[-1]
                   if codes_mostly_mean else "none of the codes")
    if min(correlation) >= 0.9:
        verdict = (f"The correlation is at least {min(correlation):.3f} at every code, so a seed draws the same "
                   f"mismatch in the unit runs as in the mismatch bench, and the model fitted to one seed follows "
                   f"that seed's transistor sample. The model's error moves {min(slope):.2f} to {max(slope):.2f} "
                   f"times as far as the transistors' from seed to seed (the slope of a straight-line fit). The "
                   f"mean difference is the model's nominal difference from the transistors at that code, as the "
                   f"model bench prints it, and it makes up most of the RMS difference at "
                   f"{mostly_mean}.")
    else:
        verdict = (f"The correlation falls to {min(correlation):.3f}, so the seeds do not draw the same mismatch "
                   f"in both benches, and only the sigmas can be compared.")
    lines += ["Against the transistors", "-----------------------", "",
              f"The transistors' column comes from the sign-off's own mismatch bench, {record['samples']} samples "
              f"with the same seeds as the block runs, at the commit of the block runs. The unit runs simulate "
              f"the same element netlist as the mismatch bench, so the model fitted to one seed's block runs "
              f"can be set against that seed's transistor sample. The table gives, for each of the sign-off's "
              f"four codes, the root-mean-square difference over the seeds and the correlation of the two. "
              + verdict + f" The covariance draw's sigma is {min(ratio):.2f} to {max(ratio):.2f} times the "
              f"transistors' at these codes. A sigma from {record['samples']} samples alone is known to about "
              f"{100 / np.sqrt(2 * (record['samples'] - 1)):.0f} %, but both sides rest on the same seeds, so "
              f"their ratio is known far better.", ""]
    pair_rows = [[str(code), f"{transistor_sigma[k]:.4f}", f"{fitted_sigma[code]:.4f}",
                  f"{sigma['covariance'][code]:.4f}", f"{mean_paired[k]:.4f}", f"{rms_paired[k]:.4f}",
                  f"{correlation[k]:.3f}"] for k, code in enumerate(benches.MISMATCH_CODES)]
    lines += runs.list_table(["Code", "Transistors, sigma (deg)", f"{record['samples']} fits, sigma (deg)",
                              "Covariance draw, sigma (deg)", "Fit less transistors, mean (deg)",
                              "Fit less transistors, RMS (deg)", "Correlation"],
                             pair_rows) + [""]
    lines += [f".. image:: {os.path.basename(plot)}", "", ""]
    with open(doc, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    print(f"mismatch: wrote {doc}")

    # plot the sigma of each code
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    codes = np.arange(schedule.CODES)
    axes.plot(codes, sigma["covariance"], "o-", markersize=3, label=f"model, covariance draw ({record['draws']})")
    axes.plot(codes, sigma["independent"], "s--", markersize=3, label=f"model, independent draw ({record['draws']})")
    axes.plot(codes, fitted_sigma, "^:", markersize=3, label=f"model, {record['samples']} fits")
    axes.plot(benches.MISMATCH_CODES, transistor_sigma, "kD", label=f"transistors ({record['samples']} samples)")
    axes.set_xlabel("code")
    axes.set_ylabel("phase error sigma (deg)")
    axes.set_xlim(-0.5, schedule.CODES - 0.5)
    axes.set_ylim(0, 1.4 * max(sigma["independent"].max(), transistor_sigma.max()))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    axes.set_title(f"Mismatch sigma of each code at tt, commit {record['commit']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(plot)
    print(f"mismatch: wrote {plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mismatch", description="the model's 32-code mismatch sweep")
    parser.add_argument("step", choices=["blocks", "sweep", "report"])
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.draws < 2 or args.jobs < 1:
        parser.error("--draws must be at least 2 and -j at least 1")

    try:
        if args.step == "blocks":
            os.makedirs(args.out, exist_ok=True)
            blocks(args.out, args.jobs)
        elif args.step == "sweep":
            if not os.path.exists(OSDI):
                raise MeasureError(f"{OSDI} is missing; run make model")
            sweep(args.out, args.jobs, args.draws, args.seed)
        else:
            report(args.out, DOC, PLOT)
    except (MeasureError, SimulationError, RawFileError, OSError, ValueError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools import deck, measure, model_bench

ROOT = model_bench.ROOT
CONFIG = "signoff/teatunewake.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
OUT = ROOT / "build/model_sweep"
TABLE = OUT / "model_sweep.txt"
REPORT = ROOT / "doc/model_sweep.md"
PLOT = ROOT / "doc/plots/sensitivity.png"
SIGNOFF_MINUTES = 90

START_DBM = -30
STEP_DB = 1
PAST_FAILURE = 2
FLOOR_DBM = model_bench.SENSITIVITY_FLOOR_DBM
GOOD_CYCLES = 4

SAMPLES = 40
SAMPLE_CORNER = "tt"
SAMPLE_LEVELS = (-42, -50)
CENTRE_LIMIT_PCT = 8.0

# Spreads measured on the transistors (doc/design_notes.md). The master's mean lock error in
# that run (+9.50%) sits near its nominal lock at that bench's tone delay (+10.50%), a phase
# term of the master bench and not of the calibrating run, whose nominal change of decision the
# model takes from the corner's block runs, so only the sigma is drawn.
MASTER_SIGMA_CODES = 3.23
STRONGARM_SIGMA_MV = 2.6
MASTER_SOURCE = (f"{MASTER_SIGMA_CODES} codes rms, the spread of the lock against the slave's ideal code in the "
                 "master bench's 40 samples at tt (lock_error_pct mean +9.50%, sigma 3.77%)")
SLICER_SOURCE = (f"{STRONGARM_SIGMA_MV} mV rms over SLICER_GAIN from the run folder, the StrongARM's offset at tt "
                 "over six seeds referred to the slicer preamp's input (the preamp's own pair is left out, "
                 "because it was not run under mismatch)")


def passes(cycles_ok):
    return cycles_ok is not None and cycles_ok == GOOD_CYCLES


def corner_folder(runs, corner):
    """Where signoff leaves a corner's model bench run: OUT/spec/model/CORNER."""
    return Path(runs) / "spec" / "model" / corner


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# PARAMETERS

def read_parameters(folder):
    """The model's parameters in a model bench run folder, from parameters.json and the svh, which must agree."""
    folder = Path(folder)
    try:
        stored = json.loads((folder / "parameters.json").read_text())
        header = (folder / "model_parameters.svh").read_text()
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{folder}: no readable model parameters ({error})") from None
    if not isinstance(stored, dict):
        raise measure.MeasurementError(f"{folder}/parameters.json holds no table of parameters")

    defined = {}
    for line in header.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"`define (\w+) (\S+)", line.strip())
        if not match or match[1] in defined:
            raise measure.MeasurementError(f"{folder}/model_parameters.svh: unreadable or repeated line {line!r}")
        try:
            defined[match[1]] = float(match[2])
        except ValueError:
            raise measure.MeasurementError(f"{folder}/model_parameters.svh: {match[1]} is not a number") from None

    unknown = (set(defined) | set(stored)) - set(model_bench.PARAMETERS)
    if unknown:
        raise measure.MeasurementError(f"{folder}: unknown parameters {', '.join(sorted(unknown))}")
    values = {}
    for name in model_bench.PARAMETERS:
        value = stored.get(name)
        if name not in defined or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise measure.MeasurementError(f"{folder}: {name} is missing or not a number")
        if not math.isfinite(value) or not math.isclose(value, defined[name], rel_tol=1e-8):
            raise measure.MeasurementError(f"{folder}: {name} differs between parameters.json and the svh")
        values[name] = float(value)
    return values


# SIGNOFF

def run_model_bench(out, jobs):
    """The model bench at every corner through signoff, side by side, into its own out folder."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * SIGNOFF_MINUTES)
    except subprocess.TimeoutExpired:
        raise deck.DeckError(f"the model bench ran past {SIGNOFF_MINUTES} minutes") from None
    log = OUT / "signoff.log"
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.strip().splitlines()
    # A failed row still leaves its parameters; only missing ones stop the sweep.
    print(f"signoff: {lines[-1] if lines else 'no output'} (exit code {result.returncode}, {shown(log)})", flush=True)


# ICARUS RUNS

def read_burst(text, edges_path):
    """cycles_ok and the calibrated code of a burst run, from its printout and its edges file."""
    found = model_bench.figures(text, ["model_code", "model_burst_start_us"])
    edges = model_bench.slicer_edges(edges_path)
    counts = measure.edges_per_cycle(edges, found["model_burst_start_us"] * 1e-6, model_bench.PERIOD_S,
                                     model_bench.CYCLES)
    return measure.cycles_ok(counts), int(found["model_code"])


def burst(work, image, level, name, noise=False, shifts=()):
    """cycles_ok and the calibrated code of one burst, or None for both when the run fails."""
    edges = f"{name}_edges.dat"
    command = ["vvp", "-n", image, f"+rf_dbm={level}", f"+edges={edges}", *shifts]
    if noise:
        command.append(f"+noise_seed={model_bench.NOISE_SEED}")
    try:
        return read_burst(model_bench.run_tool(command, work, model_bench.VVP_MINUTES, name), Path(work, edges))
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"{name}: run failed: {error}", flush=True)
        return None, None


def prepare(corner, run_folder):
    work = OUT / corner
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(Path(run_folder, "model_parameters.svh"), work)
    channel = model_bench.build(work, "channel_model", model_bench.STEP_S, "channel_model")
    sweeper = model_bench.build(work, "biquad_response", model_bench.STEP_S, "biquad_response")
    return work, channel, sweeper


# LEVEL SWEEP

def sweep(cycles_at, start=START_DBM, step=STEP_DB, floor=FLOOR_DBM, past=PAST_FAILURE):
    """(level, cycles_ok) from start down in steps, until past levels beyond the first failure or the floor."""
    levels, remaining = [], None
    for level in range(start, floor - 1, -step):
        cycles_ok = cycles_at(level)
        levels.append((level, cycles_ok))
        if remaining is not None:
            remaining -= 1
        elif not passes(cycles_ok):
            remaining = past
        if remaining == 0:
            break
    return levels


def sensitivity(levels):
    """Lowest level of the unbroken run of passing levels from the first one; None when the first fails."""
    if not levels:
        raise measure.MeasurementError("sensitivity: no levels")
    values = [level for level, _ in levels]
    if any(lower >= upper for upper, lower in zip(values, values[1:])):
        raise measure.MeasurementError("sensitivity: levels must fall from one to the next")
    lowest = None
    for level, cycles_ok in levels:
        if not passes(cycles_ok):
            break
        lowest = level
    return lowest


def corner_sweeps(corner, image, work):
    found = {}
    for noisy in (False, True):
        label = f"{corner} {'with' if noisy else 'without'} noise"

        def cycles_at(level):
            name = f"{'noise' if noisy else 'quiet'}_{-level}dbm"
            cycles_ok, _ = burst(work, image, level, name, noise=noisy)
            verdict = "pass" if passes(cycles_ok) else "FAIL"
            print(f"{label}: {level} dBm cycles_ok {cycles_ok if cycles_ok is not None else 'none'} {verdict}",
                  flush=True)
            return cycles_ok

        found[noisy] = sweep(cycles_at)
        print(f"{label}: sensitivity {sensitivity_text(found[noisy])} dBm", flush=True)
    return found


# MISMATCH

def draw_offsets(seed, slicer_gain):
    """Master offset shift in codes and slicer offset shift in mV at the preamp input, for one sample."""
    if slicer_gain <= 0:
        raise measure.MeasurementError("draw_offsets: the slicer gain must be positive")
    generator = np.random.default_rng(seed)
    return float(generator.normal(0, MASTER_SIGMA_CODES)), float(generator.normal(0, STRONGARM_SIGMA_MV / slicer_gain))


def mismatch(parameters, image, sweeper, work):
    centres, samples = {}, []
    for seed in range(1, SAMPLES + 1):
        master, slicer = draw_offsets(seed, parameters["SLICER_GAIN"])
        shifts = (f"+master_offset_shift={master:.6f}", f"+slicer_offset_shift_mv={slicer:.6f}")
        runs = [burst(work, image, level, f"sample{seed}_{-level}dbm", shifts=shifts) for level in SAMPLE_LEVELS]
        codes = {code for _, code in runs}
        code = codes.pop() if len(codes) == 1 else None
        error = None
        if code is not None:
            if code not in centres:
                expected = model_bench.model_centre(parameters["BIQUAD_GM_C_PER_UNIT"], code)
                centres[code] = model_bench.response(work, sweeper, code, expected, f"response_code{code}")
            error = 100 * (centres[code] / model_bench.TARGET_HZ - 1)
        sample = {"seed": seed, "master_codes": master, "slicer_mv": slicer, "code": code,
                  "centre_error_pct": error, "cycles_ok_42": runs[0][0], "cycles_ok_50": runs[1][0]}
        samples.append(sample)
        print(f"sample {seed}: master {master:+.3f} codes, slicer {slicer:+.4f} mV, code {code}, centre error "
              f"{'none' if error is None else f'{error:+.3f}%'}, cycles_ok {runs[0][0]} at -42 dBm, "
              f"{runs[1][0]} at -50 dBm, {sample_verdict(sample)}", flush=True)
    return samples


def sample_verdict(sample):
    error = sample["centre_error_pct"]
    good = (error is not None and abs(error) <= CENTRE_LIMIT_PCT
            and passes(sample["cycles_ok_42"]) and passes(sample["cycles_ok_50"]))
    return "pass" if good else "FAIL"


def summarise_samples(samples):
    """Mean, sigma and worst of the centre error, and counts of the samples beyond the limits."""
    finished = [sample for sample in samples if sample["centre_error_pct"] is not None]
    if len(finished) < 2:
        raise measure.MeasurementError("summarise_samples: fewer than two samples finished")
    errors = np.array([sample["centre_error_pct"] for sample in finished])
    worst = max(finished, key=lambda sample: (abs(sample["centre_error_pct"]), sample["centre_error_pct"]))
    return {
        "count": len(samples),
        "finished": len(finished),
        "mean": float(np.mean(errors)),
        "sigma": float(np.std(errors, ddof=1)),
        "worst": worst["centre_error_pct"],
        "worst_seed": worst["seed"],
        "worst_code": worst["code"],
        "beyond": int(np.sum(np.abs(errors) > CENTRE_LIMIT_PCT)),
        "fail_42": sum(1 for sample in samples if not passes(sample["cycles_ok_42"])),
        "fail_50": sum(1 for sample in samples if not passes(sample["cycles_ok_50"])),
    }


# TABLE FILE
# One row a line: run CORNER FOLDER, level CORNER quiet|noise DBM CYCLES_OK VERDICT, and
# sample SEED MASTER_CODES SLICER_MV CODE CENTRE_ERROR_PCT CYCLES_OK_42 CYCLES_OK_50 VERDICT,
# with none for a run that did not finish.

def field(value, kind):
    return "none" if value is None else (f"{value:+.6f}" if kind is float else str(value))


def write_table(path, runs, levels, samples):
    lines = ["# tools/model_sweep.py, real-number model in Icarus"]
    lines += [f"run {corner} {folder}" for corner, folder in runs.items()]
    for (corner, noisy), found in levels.items():
        for level, cycles_ok in found:
            lines.append(f"level {corner} {'noise' if noisy else 'quiet'} {level} {field(cycles_ok, int)} "
                         f"{'pass' if passes(cycles_ok) else 'fail'}")
    for sample in samples:
        lines.append(" ".join(["sample", str(sample["seed"]), field(sample["master_codes"], float),
                               field(sample["slicer_mv"], float), field(sample["code"], int),
                               field(sample["centre_error_pct"], float), field(sample["cycles_ok_42"], int),
                               field(sample["cycles_ok_50"], int), sample_verdict(sample).lower()]))
    Path(path).write_text("\n".join(lines) + "\n")


def number(text, kind, line, required=False):
    if text == "none" and not required:
        return None
    try:
        value = kind(text)
    except ValueError:
        raise measure.MeasurementError(f"not a number in {line!r}") from None
    if not math.isfinite(value):
        raise measure.MeasurementError(f"not finite in {line!r}")
    return value


def read_table(text):
    """Runs, levels by (corner, noisy) and samples from a table file, each row checked against its verdict."""
    runs, levels, samples = {}, {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "run" and len(words) == 3:
            runs[words[1]] = words[2]
        elif words[0] == "level" and len(words) == 6 and words[2] in ("quiet", "noise"):
            cycles_ok = number(words[4], int, line)
            if words[5] != ("pass" if passes(cycles_ok) else "fail"):
                raise measure.MeasurementError(f"verdict does not follow the count in {line!r}")
            levels.setdefault((words[1], words[2] == "noise"), []).append((number(words[3], int, line, True), cycles_ok))
        elif words[0] == "sample" and len(words) == 9:
            sample = {"seed": number(words[1], int, line, True), "master_codes": number(words[2], float, line, True),
                      "slicer_mv": number(words[3], float, line, True), "code": number(words[4], int, line),
                      "centre_error_pct": number(words[5], float, line),
                      "cycles_ok_42": number(words[6], int, line), "cycles_ok_50": number(words[7], int, line)}
            if words[8] != sample_verdict(sample).lower():
                raise measure.MeasurementError(f"verdict does not follow the figures in {line!r}")
            samples.append(sample)
        else:
            raise measure.MeasurementError(f"unreadable row {line!r}")
    if not runs or not levels:
        raise measure.MeasurementError("the table holds no runs or no levels")
    return runs, levels, samples


# FAILURES

def failures(levels, samples):
    found = []
    for (corner, noisy), sweep_levels in levels.items():
        label = f"{corner} {'with' if noisy else 'without'} noise"
        for level, cycles_ok in sweep_levels:
            if cycles_ok is None:
                found.append(f"{label}: the run at {level} dBm did not finish")
        lowest = sensitivity(sweep_levels)
        failing = [level for level, cycles_ok in sweep_levels if not passes(cycles_ok)]
        if lowest is None:
            found.append(f"{label}: fewer than four good cycles already at {sweep_levels[0][0]} dBm")
        if not failing:
            found.append(f"{label}: four good cycles at every level down to {sweep_levels[-1][0]} dBm, "
                         "so the sweep finds no sensitivity")
        for level, cycles_ok in sweep_levels:
            if failing and level < failing[0] and passes(cycles_ok):
                found.append(f"{label}: four good cycles again at {level} dBm, below the first failure at "
                             f"{failing[0]} dBm")
    for sample in samples:
        name = f"sample {sample['seed']} ({SAMPLE_CORNER})"
        error = sample["centre_error_pct"]
        if error is None:
            found.append(f"{name}: no calibrated centre (the runs failed or found different codes)")
        elif abs(error) > CENTRE_LIMIT_PCT:
            found.append(f"{name}: centre error {error:+.2f}% at code {sample['code']}, beyond {CENTRE_LIMIT_PCT:g}%")
        for level, key in zip(SAMPLE_LEVELS, ("cycles_ok_42", "cycles_ok_50")):
            if not passes(sample[key]):
                found.append(f"{name}: cycles_ok {sample[key]} at {level} dBm")
    return found


# REPORT

def sensitivity_text(sweep_levels):
    lowest = sensitivity(sweep_levels)
    if lowest is None:
        return f"fails at {sweep_levels[0][0]}"
    if all(passes(cycles_ok) for _, cycles_ok in sweep_levels):
        return f"below {lowest} (no failure)"
    return str(lowest)


def paragraph(text):
    indent = "  " if text.startswith("- ") else ""
    return textwrap.fill(text, width=100, subsequent_indent=indent, break_on_hyphens=False, break_long_words=False)


def write_report(runs, levels, samples, offsets, minutes):
    folders = [f"`{folder}`" for folder in runs.values()]
    folders = ", ".join(folders[:-1]) + " and " + folders[-1] if len(folders) > 1 else folders[0]
    summary = summarise_samples(samples)
    count = summary["count"]
    lines = [
        f"Generated by `tools/model_sweep.py` (`make model-sweep`) from the model bench's run folders {folders}. "
        "Every figure in it is the real-number model's (model view, Icarus), not the schematic's.",
        "",
        "# Model sweeps",
        "",
        paragraph("We run the real-number model (`doc/model.md`) with each corner's parameters as the model bench "
                  "wrote them into its run folder. A burst of eight cycles is taken at each level from "
                  f"{START_DBM} dBm down in {STEP_DB} dB steps, until {PAST_FAILURE} levels past the first one with "
                  "fewer than four good cycles (cycles 5 to 8 with exactly one rising edge), or down to "
                  f"{FLOOR_DBM} dBm. The sensitivity is the lowest level of the unbroken run of passing levels "
                  "from the top. The noise is the model's estimate from the .noise run, drawn from seed "
                  f"{model_bench.NOISE_SEED} at every level, so at the lowest levels the count is that of the "
                  f"same noise alone. The whole sweep took {minutes:.1f} minutes."),
        "",
        "## Sensitivity",
        "",
        "| Corner | Without noise, dBm | With noise, dBm | SLICER_OFFSET, mV |",
        "|---|---|---|---|",
    ]
    for corner in runs:
        lines.append(f"| {corner} | {sensitivity_text(levels[(corner, False)])} | "
                     f"{sensitivity_text(levels[(corner, True)])} | {offsets[corner] * 1e3:.3f} |")
    lines += [
        "",
        "![cycles_ok against input power](plots/sensitivity.png)",
        "",
        paragraph("`plots/sensitivity.png` is written by `tools/model_sweep.py` and shows cycles_ok against input "
                  "power at the three corners, model. Every level is listed in `build/model_sweep/model_sweep.txt`."),
        "",
        f"## Mismatch at {SAMPLE_CORNER}",
        "",
        paragraph(f"Each of {count} samples (seeds 1 to {count}) adds a master offset and a slicer offset to the "
                  "compiled parameters. Both are drawn from normal spreads with zero mean, which are a model "
                  "estimate of the transistors' mismatch:"),
        "",
        paragraph(f"- master, added to the code at which the model master's decision changes: {MASTER_SOURCE}"),
        paragraph(f"- slicer, added to SLICER_OFFSET: {SLICER_SOURCE}"),
        "",
        paragraph("The master run's mean is its lock at that bench's own tone delay, a phase term that the "
                  "calibrating run does not see, so it is not added. The model master's nominal change of decision "
                  "comes from the corner's block runs. The centre is the model biquad's response at the calibrated "
                  "code against 250 kHz, and the bursts are taken without noise."),
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Samples finished | {summary['finished']} of {count} |",
        f"| Centre error, mean, % | {summary['mean']:+.2f} |",
        f"| Centre error, sigma, % | {summary['sigma']:.2f} |",
        f"| Centre error, worst, % | {summary['worst']:+.2f} (sample {summary['worst_seed']}, code "
        f"{summary['worst_code']}) |",
        f"| Samples beyond {CENTRE_LIMIT_PCT:g}% | {summary['beyond']} of {count} |",
        f"| Samples with fewer than four good cycles at -42 dBm | {summary['fail_42']} of {count} |",
        f"| Samples with fewer than four good cycles at -50 dBm | {summary['fail_50']} of {count} |",
        "",
        "## Failures",
        "",
    ]
    found = failures(levels, samples)
    lines += [paragraph(f"- {line}") for line in found] if found else ["None."]
    REPORT.write_text("\n".join(lines) + "\n")


def plot(levels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Markers shrink from one corner to the next, so that curves lying on each other stay visible.
    styles = {"tt": ("tab:blue", "o", 5), "slow_cold": ("tab:green", "s", 3), "fast_hot": ("tab:red", "^", 1.8)}
    figure, panels = pyplot.subplots(1, 2, figsize=(7.2, 3.4), sharex=True, sharey=True)
    for axes, noisy in zip(panels, (False, True)):
        for (corner, with_noise), sweep_levels in levels.items():
            if with_noise != noisy:
                continue
            colour, marker, size = styles.get(corner, (None, "x", 4))
            finished = [(level, cycles_ok) for level, cycles_ok in sweep_levels if cycles_ok is not None]
            axes.plot([level for level, _ in finished], [cycles_ok for _, cycles_ok in finished], color=colour,
                      marker=marker, markersize=size, linewidth=0.8, label=corner)
        axes.set_title("with noise" if noisy else "without noise", fontsize="medium")
        axes.set_xlabel("Input power, dBm")
        axes.set_yticks(range(GOOD_CYCLES + 1))
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("cycles_ok")
    panels[1].legend(fontsize="small", loc="lower right")
    figure.suptitle("Burst cycles 5 to 8 with one edge against input power, model")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)
    pyplot.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser(prog="python3 -m tools.model_sweep")
    parser.add_argument("--runs", help="a signoff out folder holding spec/model/CORNER from an earlier run "
                                       "(build/signoff/teatunewake for a CI build); the model bench runs when none is given")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners run side by side")
    arguments = parser.parse_args()
    began = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)

    # PARAMETERS
    runs = Path(arguments.runs) if arguments.runs else OUT / "signoff"
    if not arguments.runs:
        run_model_bench(runs, arguments.jobs)
    folders = {corner: corner_folder(runs, corner) for corner in CORNERS}
    parameters = {corner: read_parameters(folder) for corner, folder in folders.items()}
    for corner, folder in folders.items():
        print(f"{corner}: parameters from {shown(folder)}", flush=True)
    print(f"master spread: {MASTER_SOURCE}; a model estimate", flush=True)
    print(f"slicer spread: {SLICER_SOURCE}; a model estimate", flush=True)

    # SWEEPS
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        prepared = dict(zip(CORNERS, pool.map(prepare, CORNERS, folders.values())))
        swept = {corner: pool.submit(corner_sweeps, corner, prepared[corner][1], prepared[corner][0])
                 for corner in CORNERS}
        work, channel, sweeper = prepared[SAMPLE_CORNER]
        sampled = pool.submit(mismatch, parameters[SAMPLE_CORNER], channel, sweeper, work)
        levels = {(corner, noisy): swept[corner].result()[noisy] for corner in CORNERS for noisy in (False, True)}
        samples = sampled.result()

    # RESULTS
    # The report and the plot are read back from the table file, so they show what it holds.
    write_table(TABLE, {corner: shown(folder) for corner, folder in folders.items()}, levels, samples)
    runs_read, levels, samples = read_table(TABLE.read_text())
    minutes = (time.monotonic() - began) / 60
    write_report(runs_read, levels, samples, {corner: parameters[corner]["SLICER_OFFSET"] for corner in CORNERS},
                 minutes)
    plot(levels)
    summary = summarise_samples(samples)
    for corner in CORNERS:
        print(f"{corner}: sensitivity without noise {sensitivity_text(levels[(corner, False)])} dBm, "
              f"with noise {sensitivity_text(levels[(corner, True)])} dBm (model)")
    print(f"mismatch at {SAMPLE_CORNER} (model): centre error mean {summary['mean']:+.2f}%, sigma "
          f"{summary['sigma']:.2f}%, worst {summary['worst']:+.2f}%, {summary['beyond']} of {summary['count']} "
          f"beyond {CENTRE_LIMIT_PCT:g}%, {summary['fail_42']} failing -42 dBm, {summary['fail_50']} failing -50 dBm")
    for line in failures(levels, samples):
        print(f"failure: {line}")
    print(f"wrote {shown(TABLE)}, {shown(REPORT)} and {shown(PLOT)} in {minutes:.1f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

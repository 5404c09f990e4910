"""Model bench: the real-number model with the corner's parameters, against the transistors.

Short block decks at the corner give the model its parameters, and the tuning blocks with the
logic give the transistors' own calibration, whose code the receiver's response is taken at. The
model then calibrates through the RTL of cal_logic and takes a burst at -50 dBm in Icarus. Figures
named schematic_ come from ngspice, figures named model_ from Icarus.
"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tools import deck, measure
from tools.master_bench import PERIOD, TICK, TICK_SHARE, TICK_STROBE, TICK_TRACK, ideal_code

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TARGET_HZ = 250e3
BASE_UNITS = 52
CODES = 64
CYCLES = 8
PERIOD_S = 4e-6
STEP_S = 2e-9
SWEEP_SPAN = 0.1
SWEEP_POINTS = 19
BURST_DBM = -50
CHECK_DBM = -42
SENSITIVITY_START_DBM = -30
SENSITIVITY_STEP_DB = 2
SENSITIVITY_FLOOR_DBM = -100
NOISE_SEED = 1
LISTEN_US = 1000
COMPARISON_LEAD_S = 5e-9
TONE_PERIOD_S = 4e-6
REPLICA_CODES = (24, 40)
REPLICA_ZERO_S = 28e-6
REPLICA_CHANGE_S = 48e-6
REPLICA_STOP_S = 80e-6
# Steps of the logic, as the master bench drives them. In every calibrating run the detectors
# are released 1.2 us after a tone edge (modulo half a period).
STEP_PERIOD_S = PERIOD
RESET_S = TICK_TRACK * TICK
TRACK_S = (TICK_SHARE - TICK_TRACK) * TICK
RELEASE_PHASE_S = 1.2e-6
TONE_DELAY_S = 0.3e-6
RELEASE_SETTLE_S = 50e-9
RELEASE_READS = 2
SHAPE_PHASES = 8
STROBE_READ_S = 0.4e-6
IVERILOG_MINUTES = 2
VVP_MINUTES = 5

# The model reads these names from model_parameters.svh, as `define lines.
PARAMETERS = (
    "DETECTOR_GAIN", "DETECTOR_POLE_HZ",
    "PREAMP_FIRST_GAIN", "PREAMP_FIRST_LIMIT", "PREAMP_FIRST_HIGHPASS_HZ", "PREAMP_FIRST_LOWPASS_HZ",
    "PREAMP_SECOND_GAIN", "PREAMP_SECOND_LIMIT", "PREAMP_SECOND_HIGHPASS_HZ", "PREAMP_SECOND_LOWPASS_HZ",
    "BIQUAD_GM_C_PER_UNIT", "BIQUAD_QUALITY", "BIQUAD_PEAK_GAIN",
    "SLICER_GAIN", "SLICER_POLE_HZ", "SLICER_OFFSET",
    "MASTER_DRIVE", "MASTER_DIVIDER_RATIO", "MASTER_SQUARE_COUPLING", "MASTER_GAIN_PER_UNIT",
    "MASTER_REPLICA_COUPLING", "MASTER_HOLD_SHAPE_ERROR", "MASTER_STORED_OFFSET",
    "NOISE_FILTER_INPUT",
)


def dbm_watts(level):
    return 10 ** ((level - 30) / 10)


# READING

def figures(text, names, prefix=""):
    """The values of lines 'PREFIXname = number'; a missing, repeated or non-finite one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(prefix)}{re.escape(name)} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise measure.MeasurementError(f"{prefix}{name} is printed {len(matches)} times, expected once")
        try:
            value = float(matches[0])
        except ValueError:
            raise measure.MeasurementError(f"{prefix}{name} is not a number: {matches[0]!r}") from None
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{prefix}{name} is not finite")
        found[name] = value
    return found


def sweeps(path, count):
    """Split a wrdata file of equal sweeps, appended one after another, into frequency and magnitude."""
    table = measure.read_table(path, 2)
    if len(table) % count:
        raise measure.MeasurementError(f"{path} does not hold {count} equal sweeps")
    return table.reshape(count, -1, 2)


# BIQUAD

def unit_fit(centres):
    """gm/C per DAC unit (1/s) from the centre at every code, and the worst misfit in per cent.

    The fit is a line through zero units in log frequency, because the tails carry 52 + code units.
    """
    centres = np.asarray(centres, dtype=float)
    if len(centres) != CODES or not np.all(np.isfinite(centres)) or np.any(centres <= 0):
        raise measure.MeasurementError(f"unit_fit: {CODES} positive centres needed")
    units = BASE_UNITS + np.arange(CODES)
    per_unit = math.exp(float(np.mean(np.log(centres / units))))
    misfit = 100 * np.max(np.abs(per_unit * units / centres - 1))
    return 2 * math.pi * per_unit, float(misfit)


def model_centre(gm_c_per_unit, code):
    return gm_c_per_unit * (BASE_UNITS + code) / (2 * math.pi)


# CALIBRATION

def calibration_steps(time, strobe, cmp, comparison, bits, supply):
    """Code, comparator input just before the strobe, and decision, for every strobe of a search."""
    steps = []
    for edge in measure.rising_edges(time, strobe, supply / 2):
        code = measure.code_from_bits([np.interp(edge, time, bit) for bit in bits], supply)
        decision = np.interp(edge + 0.8 * TICK, time, cmp)
        if abs(decision - supply / 2) < 0.2 * supply:
            raise measure.MeasurementError(f"cmp sits at {decision:.3f} V after the strobe at code {code}")
        steps.append({"code": code, "input": float(np.interp(edge - COMPARISON_LEAD_S, time, comparison)),
                      "decision": bool(decision > supply / 2)})
    return steps


def change_of_decision(steps):
    """The fractional code at which the decision turns from low to high, between two tested codes.

    A search ends on code r with r low and r + 1 high, and tests both on the way. The comparator's
    input is taken as linear between them.
    """
    low = {step["code"]: step for step in steps if not step["decision"]}
    high = {step["code"]: step for step in steps if step["decision"]}
    brackets = [code for code in low if code + 1 in high]
    if len(brackets) != 1:
        raise measure.MeasurementError(f"the search holds {len(brackets)} adjacent low and high codes, expected one")
    below, above = low[brackets[0]], high[brackets[0] + 1]
    slope = above["input"] - below["input"]
    if below["input"] <= 0 < above["input"] and slope > 0:
        return below["code"] - below["input"] / slope
    return below["code"] + 0.5


def check_release_phase(time, strobe, supply):
    """The calibrating run must release its detectors at the phase that the replica run uses."""
    for edge in measure.rising_edges(time, strobe, supply / 2):
        release = edge - (TICK_STROBE - TICK_TRACK) * TICK
        phase = (release - TONE_DELAY_S) % (TONE_PERIOD_S / 2)
        if abs(phase - RELEASE_PHASE_S) > 0.05e-6:
            raise measure.MeasurementError(f"the detectors were released {phase * 1e6:.3f} us after a tone edge, "
                                           f"not {RELEASE_PHASE_S * 1e6:.3f} us")


# MASTER BLOCKS

def code_levels(prefix, code):
    """The deck parameters that set each bit of a code, as 0 or 1."""
    if not 0 <= code < CODES:
        raise measure.MeasurementError(f"code {code} lies outside the DAC")
    return {f"{prefix}{bit}": code >> bit & 1 for bit in range(6)}


def releases(stop):
    """The last RELEASE_READS releases of the replica run whose track ends before stop."""
    first = TONE_DELAY_S + RELEASE_PHASE_S
    found = [first + STEP_PERIOD_S * index for index in range(int(stop / STEP_PERIOD_S) + 1)]
    found = [release for release in found if release + TRACK_S <= stop]
    if len(found) < RELEASE_READS:
        raise measure.MeasurementError(f"fewer than {RELEASE_READS} tracks end before {stop:g} s")
    return found[-RELEASE_READS:]


def track_reading(time, columns, release):
    """Swings over one track, and each detector input's peak above the clamp level.

    columns are vref, the tap, drive and replica differences and the detector inputs ds_p, ds_n,
    dr_p and dr_n. The peak is read as the shape bench reads it, from 50 ns after the release to
    the end of the track.
    """
    vref, tap, drive, replica, *inputs = columns
    window = (time >= release + RELEASE_SETTLE_S) & (time <= release + TRACK_S - 5e-9)
    if np.count_nonzero(window) < 3:
        raise measure.MeasurementError(f"the replica run holds no track after {release:g} s")
    level = float(np.interp(release - 10e-9, time, vref))
    reading = {name: float(signal[window].max() - signal[window].min())
               for name, signal in (("tap", tap), ("drive", drive), ("replica", replica))}
    peaks = [float(signal[window].max()) - level for signal in inputs]
    reading["square_top"] = 0.5 * (peaks[0] + peaks[1])
    reading["replica_top"] = 0.5 * (peaks[2] + peaks[3])
    return reading


def replica_figures(time, columns):
    """Drive, divider ratio, couplings, replica gain per unit and step 0's difference from the replica run.

    Both pairs read the square until REPLICA_ZERO_S, as in step 0, and the replica's pair then
    reads the replica at two codes. Each stretch is read over its last two tracks, which fall on
    opposite phases of the tone. The couplings take a pair's mean peak above the clamp level,
    which is a quarter of the differential peak-to-peak swing times the coupling. The replica
    gain is a line through zero units, as the tails carry 52 + code units.
    """
    time, _ = measure._checked(time, columns[0], "replica_figures")
    readings = []
    for stop in (REPLICA_ZERO_S, REPLICA_CHANGE_S, REPLICA_STOP_S):
        tracks = [track_reading(time, columns, release) for release in releases(stop)]
        readings.append({name: float(np.mean([track[name] for track in tracks])) for name in tracks[0]})
    for reading in readings:
        if min(reading.values()) <= 0:
            raise measure.MeasurementError("the replica run holds a node without swing")
    zero, codes = readings[0], readings[1:]
    units = np.array([BASE_UNITS + code for code in REPLICA_CODES], dtype=float)
    gains = np.array([reading["replica"] / reading["drive"] for reading in codes])
    per_unit = float(np.dot(gains, units) / np.dot(units, units))
    drive = float(np.mean([reading["drive"] for reading in codes]))
    tap = float(np.mean([reading["tap"] for reading in codes]))
    square_top = float(np.mean([reading["square_top"] for reading in codes]))
    return {
        "drive": drive,
        "divider_ratio": tap / drive,
        "square_coupling": 4 * square_top / tap,
        "gain_per_unit": per_unit,
        "gain_misfit_pct": float(100 * np.max(np.abs(per_unit * units / gains - 1))),
        "replica_coupling": float(np.mean([4 * reading["replica_top"] / reading["replica"] for reading in codes])),
        "square_top": square_top,
        "replica_tops": [reading["replica_top"] for reading in codes],
        "step_zero_difference": zero["replica_top"] - zero["square_top"],
    }


def shape_error(text):
    """A shared pair's hold error on the cusp less that on the plateau, in V, and its spread over phases.

    The two detectors of a pair are released together on opposite phases of the tone, half a
    period apart, so a pair's error at one release is the mean of the shape bench's phases k and
    k + 4.
    """
    names = [f"hold_error_mv_{shape}{phase}" for shape in "pc" for phase in range(SHAPE_PHASES)]
    found = figures(text, names)
    half = SHAPE_PHASES // 2
    pairs = []
    for phase in range(half):
        plateau = found[f"hold_error_mv_p{phase}"] + found[f"hold_error_mv_p{phase + half}"]
        cusp = found[f"hold_error_mv_c{phase}"] + found[f"hold_error_mv_c{phase + half}"]
        pairs.append(0.5e-3 * (cusp - plateau))
    return float(np.mean(pairs)), float(max(pairs) - min(pairs))


def comparator_threshold(time, clock, cmp, difference, supply):
    """The hold difference at which the comparator's decisions turn from low to high on a rising ramp.

    The decision is read STROBE_READ_S after each rising clock edge, and the threshold lies half
    way between the last low and the first high decision.
    """
    decisions = []
    for edge in measure.rising_edges(time, clock, supply / 2):
        if edge + STROBE_READ_S > time[-1]:
            break
        level = np.interp(edge + STROBE_READ_S, time, cmp)
        if abs(level - supply / 2) < 0.2 * supply:
            raise measure.MeasurementError(f"cmp sits at {level:.3f} V after the clock edge at {edge:g} s")
        decisions.append((float(np.interp(edge, time, difference)), bool(level > supply / 2)))
    if len(decisions) < 3:
        raise measure.MeasurementError("the comparator run holds fewer than three decisions")
    inputs = [value for value, _ in decisions]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise measure.MeasurementError("the comparator run's hold difference does not rise at every strobe")
    changes = [index for index in range(1, len(decisions)) if decisions[index][1] != decisions[index - 1][1]]
    if len(changes) != 1 or decisions[changes[0]][1] is not True:
        raise measure.MeasurementError(f"the comparator's decisions change {len(changes)} times, "
                                       "expected once from low to high")
    index = changes[0]
    return 0.5 * (decisions[index - 1][0] + decisions[index][0])


# MODEL RUNS

def write_parameters(folder, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise measure.MeasurementError(f"no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} is not finite")
    Path(folder, "parameters.json").write_text(json.dumps(values, indent=2) + "\n")
    lines = [f"`define {name} {values[name]:.9e}" for name in PARAMETERS]
    Path(folder, "model_parameters.svh").write_text("\n".join(lines) + "\n")


def run_tool(command, folder, minutes, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise deck.DeckError(f"{name} ran past {minutes} minutes") from None
    Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    # vvp carries on past a plusarg that it cannot read, with only a warning.
    found = re.search(r"(?i)\b(warning|error|fatal)\b.*", result.stdout + result.stderr)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {result.returncode}"
        raise deck.DeckError(f"{name} failed ({reason}); see {Path(folder, name + '.log')}")
    return result.stdout


def build(folder, top, step, name):
    sources = sorted(MODEL.glob("*.sv"))
    if not sources:
        raise deck.DeckError(f"no model sources in {MODEL}")
    command = ["iverilog", "-g2012", "-gno-specify", f"-DMODEL_STEP={step:.6g}", "-I", str(folder), "-s", top,
               "-o", f"{name}.vvp", *map(str, sources)]
    if top == "channel_model":
        command += [str(ROOT / "rtl/cal_logic.sv"), str(KIT_VERILOG / "sg13g2_udp.v"),
                    str(KIT_VERILOG / "sg13g2_stdcell.v")]
    run_tool(command, folder, IVERILOG_MINUTES, f"{name}_build")
    return f"{name}.vvp"


def slicer_edges(path):
    """Rising edges of bit_out from an edges file; a file that holds only its first and last point has none."""
    table = measure.read_table(path, 2)
    if len(table) < 3:
        return []
    return measure.rising_edges(table[:, 0], table[:, 1], 0.5)


def read_burst(text, edges_path):
    """Figures of a model run from its printout and its slicer edges, with the edges by cycle."""
    found = figures(text, ["model_code", "model_master_change_code", "model_cal_time_us", "model_cal_done_us", "model_burst_start_us",
                           "model_envelope_peak_mv", "model_preamp_peak_mv", "model_bandpass_peak_mv",
                           "model_idle_bandpass_rms_mv"])
    edges = slicer_edges(edges_path)
    start = found["model_burst_start_us"] * 1e-6
    found["counts"] = measure.edges_per_cycle(edges, start, PERIOD_S, CYCLES)
    found["cycles_ok"] = measure.cycles_ok(found["counts"])
    found["idle_edges"] = measure.edges_between(edges, found["model_cal_done_us"] * 1e-6, start)
    return found


def burst(folder, image, level, name, noise=False, idle_us=None):
    """Calibrate the model and take the burst at one level, or none for a level of None."""
    edges_file = f"{name}_edges.dat"
    command = ["vvp", "-n", image, "+quiet" if level is None else f"+rf_dbm={level}", f"+edges={edges_file}"]
    if noise:
        command.append(f"+noise_seed={NOISE_SEED}")
    if idle_us is not None:
        command.append(f"+idle_us={idle_us}")
    return read_burst(run_tool(command, folder, VVP_MINUTES, name), Path(folder, edges_file))


def sensitivity(folder, image):
    """The last level, from SENSITIVITY_START_DBM down in steps, that gives four good cycles with noise.

    None when every level down to SENSITIVITY_FLOOR_DBM passes.
    """
    passed = None
    for level in range(SENSITIVITY_START_DBM, SENSITIVITY_FLOOR_DBM - 1, -SENSITIVITY_STEP_DB):
        if burst(folder, image, level, f"model_sensitivity_{-level}dbm", noise=True)["cycles_ok"] < 4:
            if passed is None:
                raise measure.MeasurementError(f"fewer than four good cycles already at {level} dBm")
            return passed
        passed = level
    return None


def single_edge_share(edges_path, start, stop):
    """Per cent of the whole subcarrier cycles from start to stop that hold exactly one rising edge."""
    cycles = int((stop - start) // PERIOD_S)
    if cycles < 1:
        raise measure.MeasurementError("single_edge_share: the window holds no whole cycle")
    counts = measure.edges_per_cycle(slicer_edges(edges_path), start, PERIOD_S, cycles)
    return 100 * sum(1 for count in counts if count == 1) / cycles


def noise_density(frequency, spectrum, at, gain):
    """Output noise density at one frequency referred back through a gain, in V/sqrt(Hz)."""
    frequency, spectrum = measure._checked(frequency, spectrum, "noise_density")
    if not frequency[0] <= at <= frequency[-1] or gain <= 0:
        raise measure.MeasurementError(f"noise_density: {at:g} Hz lies outside the sweep, or the gain is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(spectrum)))) / gain


def response(folder, image, code, expected, name):
    """Centre of the model's biquad at one code, from a sine sweep around the expected centre."""
    response_file = f"{name}.dat"
    run_tool(["vvp", "-n", image, f"+code={code:d}", f"+start_hz={expected * (1 - SWEEP_SPAN):.6f}",
              f"+stop_hz={expected * (1 + SWEEP_SPAN):.6f}", f"+points={SWEEP_POINTS}",
              f"+response={response_file}"], folder, VVP_MINUTES, name)
    table = measure.read_table(Path(folder, response_file), 2)
    if len(table) != SWEEP_POINTS:
        raise measure.MeasurementError(f"{response_file} holds {len(table)} points, {SWEEP_POINTS} expected")
    return measure.centre_frequency(table[:, 0], table[:, 1])


def timed(action, name, *arguments, **options):
    began = time.monotonic()
    result = action(*arguments, **options)
    print(f"{name} took {(time.monotonic() - began) / 60:.2f} min")
    return result


# MAIN

def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    header = deck.environment("SIGNOFF_HEADER")
    netlist = deck.environment("SIGNOFF_NETLIST")
    supply = float(deck.environment("SIGNOFF_VDD"))

    # TRANSISTOR CALIBRATION
    # The tuning blocks and the logic search as in the channel. The comparator's input at every
    # strobe gives the point where the search's decision turns, which is printed beside the
    # model's own and sets nothing in the model.
    text = deck.compose(ROOT / "benches/model_cal.sp", header, netlist)
    timed(deck.run, "schematic calibration", text, folder, "model_cal", minutes=20)
    table = measure.read_table(folder / "model_cal.dat", 22)
    time_axis, (reset, done, *rest) = measure.wrdata_columns(table, 11)
    bits, strobe, cmp, comparison = rest[:6], rest[6], rest[7], rest[8]
    cal_time = measure.calibration_time(time_axis, reset, done, supply)
    code = measure.code_from_bits([bit[-1] for bit in bits], supply)
    steps = calibration_steps(time_axis, strobe, cmp, comparison, bits, supply)
    if len(steps) != 6:
        raise measure.MeasurementError(f"the search took {len(steps)} decisions, 6 expected")
    if measure.railed(code):
        raise measure.MeasurementError(f"the search railed at code {code}")
    change = change_of_decision(steps)
    check_release_phase(time_axis, strobe, supply)

    # SLAVE AT EVERY CODE
    text = deck.compose(ROOT / "benches/master_ac.sp", header, netlist)
    timed(deck.run, "schematic slave", text, folder, "master_ac", minutes=10)
    sweep = sweeps(folder / "master_ac.dat", CODES)
    centres = np.array([measure.centre_frequency(part[:, 0], part[:, 1]) for part in sweep])
    gm_c_per_unit, misfit = unit_fit(centres)
    ideal = ideal_code(centres)
    quality = measure.quality_factor(sweep[code][:, 0], sweep[code][:, 1])
    peak_gain = float(np.max(sweep[code][:, 1]))

    # TRANSISTORS' CALIBRATED CENTRE
    # The receiver's response at the calibrated code, as the centre bench takes it.
    text = deck.compose(ROOT / "benches/centre_ac.sp", header, netlist, {"code_in": code})
    timed(deck.run, "schematic centre", text, folder, "centre_ac", minutes=10)
    loaded = measure.read_table(folder / "centre_op.dat", 14)[0, 1::2]
    if measure.code_from_bits(loaded[1:], supply) != code:
        raise deck.DeckError("the centre run did not carry the calibrated code")
    response_table = measure.read_table(folder / "centre_ac.dat", 2)
    schematic_centre = measure.centre_frequency(response_table[:, 0], response_table[:, 1])

    # MASTER'S REPLICA AND SQUARE
    # The master at two fixed codes with its detectors tracking, read at the detector inputs.
    levels = {**code_levels("low", REPLICA_CODES[0]), **code_levels("high", REPLICA_CODES[1]),
              "t_change": f"{REPLICA_CHANGE_S:.6g}", "t_stop": f"{REPLICA_STOP_S:.6g}",
              "tone_delay": f"{TONE_DELAY_S:.6g}", "t_release": f"{TONE_DELAY_S + RELEASE_PHASE_S:.6g}",
              "t_step": f"{STEP_PERIOD_S:.6g}", "t_reset": f"{RESET_S:.6g}", "t_zero": f"{REPLICA_ZERO_S:.6g}"}
    text = deck.compose(ROOT / "benches/model_replica.sp", header, netlist, levels)
    timed(deck.run, "schematic replica", text, folder, "model_replica", minutes=10)
    replica_time, replica_columns = measure.wrdata_columns(measure.read_table(folder / "model_replica.dat", 16), 8)
    master = replica_figures(replica_time, replica_columns)

    # DETECTORS AND COMPARATOR
    text = deck.compose(ROOT / "benches/detector_shape.sp", header, netlist)
    printed = timed(deck.run, "schematic detector shape", text, folder, "detector_shape", minutes=10)
    hold_shape, hold_shape_spread = shape_error(printed)
    text = deck.compose(ROOT / "benches/model_comparator.sp", header, netlist)
    timed(deck.run, "schematic comparator", text, folder, "model_comparator", minutes=10)
    comparator_time, (clock, decision, difference) = measure.wrdata_columns(
        measure.read_table(folder / "model_comparator.dat", 6), 3)
    threshold = comparator_threshold(comparator_time, clock, decision, difference, supply)
    # Step 0 stores the held difference of the two pairs on the square, and the comparator's
    # threshold lies on top of that.
    stored_offset = master["step_zero_difference"] + threshold

    # RECEIVER AT THE CALIBRATED CODE
    text = deck.compose(ROOT / "benches/model_receiver.sp", header, netlist, {"code_in": code})
    timed(deck.run, "schematic receiver", text, folder, "model_receiver", minutes=10)
    state = measure.read_table(folder / "model_receiver_op.dat", 14)[0, 1::2]
    if measure.code_from_bits(state[1:], supply) != code:
        raise deck.DeckError("the receiver run did not carry the calibrated code")
    frequency, (driven, first, second, filtered, sliced, sense) = measure.wrdata_columns(
        measure.read_table(folder / "model_receiver_ac.dat", 12), 6)
    # The injection sits in series with the detector's outputs, which the preamp's input
    # capacitance loads, so the first stage is referred to the preamp's own input nodes. The
    # detector's pole, taken with the preamp in place, already holds that loading.
    first_stage = first / driven
    second_stage = second / first
    slicing = sliced / filtered
    if sense[0] <= 0:
        raise measure.MeasurementError("the slicer preamp inverts the band-pass output")
    slicer_gain = float(slicing[0])

    # FRONT END
    text = deck.compose(ROOT / "benches/model_frontend.sp", header, netlist)
    printed = timed(deck.run, "schematic front end", text, folder, "model_frontend", minutes=10)
    front = figures(printed, ["envelope_idle", "envelope_42", "envelope_rest", "envelope_50", "envelope_rise_ns",
                              "first_high", "first_low", "second_high", "second_low"], prefix="model_deck ")
    detector_gain = (front["envelope_50"] - front["envelope_rest"]) / dbm_watts(-50)
    detector_gain_42 = (front["envelope_42"] - front["envelope_idle"]) / dbm_watts(-42)
    if detector_gain <= 0 or front["envelope_rise_ns"] <= 0:
        raise measure.MeasurementError("the detector's envelope does not rise with the carrier")

    # NOISE AT THE CALIBRATED CODE
    # The band-pass output's noise density at the centre, referred to the biquad input.
    text = deck.compose(ROOT / "benches/model_noise.sp", header, netlist, {"code_in": code})
    printed = timed(deck.run, "schematic noise", text, folder, "model_noise", minutes=10)
    noise_total = figures(printed, ["noise_bandpass_total"], prefix="model_deck ")["noise_bandpass_total"]
    spectrum = measure.read_table(folder / "model_noise_bandpass.dat", 2)
    filter_gain = float(np.interp(math.log(centres[code]), np.log(frequency), filtered / second))
    filter_noise = noise_density(spectrum[:, 0], spectrum[:, 1], centres[code], filter_gain)

    # PARAMETERS
    values = {
        "DETECTOR_GAIN": detector_gain,
        "DETECTOR_POLE_HZ": 1 / (2 * math.pi * front["envelope_rise_ns"] * 1e-9),
        "PREAMP_FIRST_GAIN": float(np.max(first_stage)),
        "PREAMP_FIRST_LIMIT": (front["first_high"] - front["first_low"]) / 2,
        "PREAMP_FIRST_HIGHPASS_HZ": measure.edge_below(frequency, first_stage),
        "PREAMP_FIRST_LOWPASS_HZ": measure.edge_above(frequency, first_stage),
        "PREAMP_SECOND_GAIN": float(np.max(second_stage)),
        "PREAMP_SECOND_LIMIT": (front["second_high"] - front["second_low"]) / 2,
        "PREAMP_SECOND_HIGHPASS_HZ": measure.edge_below(frequency, second_stage),
        "PREAMP_SECOND_LOWPASS_HZ": measure.edge_above(frequency, second_stage),
        "BIQUAD_GM_C_PER_UNIT": gm_c_per_unit,
        "BIQUAD_QUALITY": quality,
        "BIQUAD_PEAK_GAIN": peak_gain,
        "SLICER_GAIN": slicer_gain,
        "SLICER_POLE_HZ": measure.edge_above(frequency, slicing),
        "SLICER_OFFSET": -state[0] / slicer_gain,
        "MASTER_DRIVE": master["drive"],
        "MASTER_DIVIDER_RATIO": master["divider_ratio"],
        "MASTER_SQUARE_COUPLING": master["square_coupling"],
        "MASTER_GAIN_PER_UNIT": master["gain_per_unit"],
        "MASTER_REPLICA_COUPLING": master["replica_coupling"],
        "MASTER_HOLD_SHAPE_ERROR": hold_shape,
        "MASTER_STORED_OFFSET": stored_offset,
        "NOISE_FILTER_INPUT": filter_noise,
    }
    write_parameters(folder, values)

    # MODEL
    channel = build(folder, "channel_model", STEP_S, "channel_model")
    found = timed(burst, "model burst", folder, channel, BURST_DBM, "model_burst_50dbm")
    model_change = found["model_master_change_code"]
    check = burst(folder, channel, CHECK_DBM, "model_burst_42dbm")
    model_code = int(found["model_code"])
    expected = model_centre(gm_c_per_unit, model_code)
    sweeper = build(folder, "biquad_response", STEP_S, "biquad_response")
    centre = timed(response, "model sweep", folder, sweeper, model_code, expected, "model_response")
    halved = build(folder, "biquad_response", STEP_S / 2, "biquad_response_half")
    centre_half = response(folder, halved, model_code, expected, "model_response_half")

    # MODEL WITH NOISE
    listening = timed(burst, "model listening", folder, channel, None, "model_listening", noise=True,
                      idle_us=LISTEN_US)
    noisy = burst(folder, channel, BURST_DBM, "model_burst_50dbm_noise", noise=True)
    lowest = timed(sensitivity, "model sensitivity", folder, channel)
    single = single_edge_share(folder / "model_listening_edges.dat", listening["model_cal_done_us"] * 1e-6,
                               listening["model_burst_start_us"] * 1e-6)

    print("model edges by cycle at -50 dBm: " + " ".join(str(count) for count in found["counts"]))
    print(f"model_master_offset_codes = {model_change - ideal:.3f}")
    print(f"schematic_master_offset_codes = {change - ideal:.3f}")
    print(f"centre_diff_pct = {100 * abs(centre / schematic_centre - 1):.4f}")
    print(f"cycles_ok_50dbm = {found['cycles_ok']}")
    print(f"model_code = {model_code}")
    print(f"model_centre_khz = {centre / 1e3:.4f}")
    print(f"model_centre_error_pct = {100 * abs(centre / TARGET_HZ - 1):.4f}")
    print(f"model_centre_step_shift_pct = {100 * abs(centre_half / centre - 1):.5f}")
    print(f"model_centre_against_equation_pct = {100 * (centre / expected - 1):.5f}")
    print(f"model_cal_time_us = {found['model_cal_time_us']:.3f}")
    print(f"model_idle_edges_50dbm = {found['idle_edges']}")
    print(f"model_bandpass_peak_mv_50dbm = {found['model_bandpass_peak_mv']:.4g}")
    print(f"model_cycles_ok_42dbm = {check['cycles_ok']}")
    print(f"false_edges_1ms = {listening['idle_edges']}")
    if lowest is None:
        print(f"model sensitivity: four good cycles at every level down to {SENSITIVITY_FLOOR_DBM} dBm")
    else:
        print(f"sensitivity_dbm = {lowest}")
    print(f"model_noise_single_edge_cycles_pct = {single:.1f}")
    print(f"model_cycles_ok_50dbm_noise = {noisy['cycles_ok']}")
    print(f"model_noise_bandpass_rms_mv = {listening['model_idle_bandpass_rms_mv']:.4f}")
    print(f"schematic_code = {code}")
    print(f"schematic_centre_khz = {schematic_centre / 1e3:.4f}")
    print(f"schematic_cal_time_us = {cal_time * 1e6:.3f}")
    print(f"schematic_ideal_code = {ideal:.3f}")
    print(f"schematic_master_change_code = {change:.3f}")
    print(f"model_master_change_code = {model_change:.3f}")
    print(f"schematic_slave_centre_khz = {centres[code] / 1e3:.4f}")
    print(f"schematic_master_drive_mv = {master['drive'] * 1e3:.4f}")
    print(f"schematic_master_divider_ratio = {master['divider_ratio']:.5f}")
    print(f"schematic_master_square_coupling = {master['square_coupling']:.5f}")
    print(f"schematic_master_gain_per_unit = {master['gain_per_unit']:.6f}")
    print(f"schematic_master_gain_misfit_pct = {master['gain_misfit_pct']:.4f}")
    print(f"schematic_master_replica_coupling = {master['replica_coupling']:.5f}")
    print(f"schematic_master_square_top_mv = {master['square_top'] * 1e3:.4f}")
    for code_tested, top in zip(REPLICA_CODES, master["replica_tops"]):
        print(f"schematic_master_replica_top_mv_code{code_tested} = {top * 1e3:.4f}")
    print(f"schematic_master_hold_shape_error_mv = {hold_shape * 1e3:.4f}")
    print(f"schematic_master_hold_shape_spread_mv = {hold_shape_spread * 1e3:.4f}")
    print(f"schematic_master_step_zero_difference_mv = {master['step_zero_difference'] * 1e3:.4f}")
    print(f"schematic_master_comparator_threshold_mv = {threshold * 1e3:.4f}")
    print(f"schematic_master_stored_offset_mv = {stored_offset * 1e3:.4f}")
    print(f"schematic_biquad_gm_c_per_unit = {gm_c_per_unit:.6g}")
    print(f"schematic_biquad_khz_per_unit = {gm_c_per_unit / (2e3 * math.pi):.6g}")
    print(f"schematic_biquad_fit_worst_pct = {misfit:.4f}")
    print(f"schematic_biquad_q = {quality:.4f}")
    print(f"schematic_biquad_peak_gain = {peak_gain:.4f}")
    print(f"schematic_detector_v_per_uw = {detector_gain * 1e-6:.5g}")
    print(f"schematic_detector_v_per_uw_42dbm = {detector_gain_42 * 1e-6:.5g}")
    print(f"schematic_detector_pole_mhz = {values['DETECTOR_POLE_HZ'] / 1e6:.4f}")
    print(f"schematic_preamp_first_gain = {values['PREAMP_FIRST_GAIN']:.4f}")
    print(f"schematic_preamp_first_limit_mv = {values['PREAMP_FIRST_LIMIT'] * 1e3:.2f}")
    print(f"schematic_preamp_first_highpass_khz = {values['PREAMP_FIRST_HIGHPASS_HZ'] / 1e3:.3f}")
    print(f"schematic_preamp_first_lowpass_mhz = {values['PREAMP_FIRST_LOWPASS_HZ'] / 1e6:.3f}")
    print(f"schematic_preamp_second_gain = {values['PREAMP_SECOND_GAIN']:.4f}")
    print(f"schematic_preamp_second_limit_mv = {values['PREAMP_SECOND_LIMIT'] * 1e3:.2f}")
    print(f"schematic_preamp_second_highpass_khz = {values['PREAMP_SECOND_HIGHPASS_HZ'] / 1e3:.3f}")
    print(f"schematic_preamp_second_lowpass_mhz = {values['PREAMP_SECOND_LOWPASS_HZ'] / 1e6:.3f}")
    print(f"schematic_slicer_gain = {slicer_gain:.4f}")
    print(f"schematic_slicer_pole_khz = {values['SLICER_POLE_HZ'] / 1e3:.2f}")
    print(f"schematic_slicer_offset_mv = {values['SLICER_OFFSET'] * 1e3:.4f}")
    print(f"schematic_noise_bandpass_rms_mv = {noise_total * 1e3:.4f}")
    print(f"schematic_noise_filter_input_uv_per_rthz = {filter_noise * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

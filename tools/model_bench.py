"""Model bench: the real-number model with the corner's parameters, against the transistors.

Short decks at the corner give the model its parameters and give the transistors' own
calibration. The model then calibrates through the RTL of cal_logic and takes a burst at
-50 dBm in Icarus. Figures named schematic_ come from ngspice, figures named model_ from Icarus.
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
from tools.master_bench import ideal_code

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TARGET_HZ = 250e3
BASE_UNITS = 52
CODES = 64
TICK = 500e-9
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
IVERILOG_MINUTES = 2
VVP_MINUTES = 5

# The model reads these names from model_parameters.svh, as `define lines.
PARAMETERS = (
    "DETECTOR_GAIN", "DETECTOR_POLE_HZ",
    "PREAMP_FIRST_GAIN", "PREAMP_FIRST_LIMIT", "PREAMP_FIRST_HIGHPASS_HZ", "PREAMP_FIRST_LOWPASS_HZ",
    "PREAMP_SECOND_GAIN", "PREAMP_SECOND_LIMIT", "PREAMP_SECOND_HIGHPASS_HZ", "PREAMP_SECOND_LOWPASS_HZ",
    "BIQUAD_GM_C_PER_UNIT", "BIQUAD_QUALITY", "BIQUAD_PEAK_GAIN",
    "SLICER_GAIN", "SLICER_POLE_HZ", "SLICER_OFFSET",
    "MASTER_OFFSET_CODES",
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
    found = figures(text, ["model_code", "model_cal_time_us", "model_cal_done_us", "model_burst_start_us",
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
    # The tuning blocks and the logic search as in the channel, and the comparator's input is
    # kept at every strobe for the master's offset.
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

    # SLAVE AT EVERY CODE
    text = deck.compose(ROOT / "benches/master_ac.sp", header, netlist)
    timed(deck.run, "schematic slave", text, folder, "master_ac", minutes=10)
    sweep = sweeps(folder / "master_ac.dat", CODES)
    centres = np.array([measure.centre_frequency(part[:, 0], part[:, 1]) for part in sweep])
    gm_c_per_unit, misfit = unit_fit(centres)
    ideal = ideal_code(centres)
    quality = measure.quality_factor(sweep[code][:, 0], sweep[code][:, 1])
    peak_gain = float(np.max(sweep[code][:, 1]))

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
        "MASTER_OFFSET_CODES": change - ideal,
        "NOISE_FILTER_INPUT": filter_noise,
    }
    write_parameters(folder, values)

    # MODEL
    channel = build(folder, "channel_model", STEP_S, "channel_model")
    found = timed(burst, "model burst", folder, channel, BURST_DBM, "model_burst_50dbm")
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

    schematic_centre = centres[code]
    print("model edges by cycle at -50 dBm: " + " ".join(str(count) for count in found["counts"]))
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
    print(f"schematic_master_offset_codes = {change - ideal:.3f}")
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

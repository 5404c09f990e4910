import math
import shutil

import numpy as np
import pytest

from tools import measure, model_bench

from tests.test_measure import CASES

SUPPLY = 1.2
PRINTOUT = """model_master_change_code = 31.412000
model_cal_time_us = 82.0000
model_code = 31
model_cal_done_us = 97.000000
model_burst_start_us = 119.000000
model_envelope_peak_mv = 12.2
model_preamp_peak_mv = 180.5
model_bandpass_peak_mv = 141.3
model_idle_bandpass_rms_mv = 0
channel_model.sv:195: $finish called at 152000000 (1ps)
"""


# KNOWN BIQUAD

def test_sweeps_split_into_codes():
    parts = model_bench.sweeps(CASES / "model_sweeps.dat", 3)
    assert parts.shape == (3, 128, 2)


def test_sweeps_of_the_wrong_count_fail():
    with pytest.raises(measure.MeasurementError):
        model_bench.sweeps(CASES / "model_sweeps.dat", 5)


def test_known_biquad_centre_quality_and_gain():
    for part, code in zip(model_bench.sweeps(CASES / "model_sweeps.dat", 3), (0, 32, 63)):
        frequency, magnitude = part[:, 0], part[:, 1]
        assert measure.centre_frequency(frequency, magnitude) == pytest.approx(3e3 * (52 + code), rel=1e-4)
        assert measure.quality_factor(frequency, magnitude) == pytest.approx(4.3, rel=0.005)
        assert np.max(magnitude) == pytest.approx(0.96, rel=1e-3)


def test_edges_of_a_first_order_low_pass():
    frequency = np.logspace(3, 8, 251)
    magnitude = 7 / np.sqrt(1 + (frequency / 600e3) ** 2)
    assert measure.edge_above(frequency, magnitude) == pytest.approx(600e3, rel=0.005)
    with pytest.raises(measure.MeasurementError):
        measure.edge_below(frequency, magnitude)


def test_unit_fit_of_an_exact_line():
    centres = 3e3 * (52 + np.arange(64))
    gm_c_per_unit, misfit = model_bench.unit_fit(centres)
    assert gm_c_per_unit == pytest.approx(2 * math.pi * 3e3)
    assert misfit == pytest.approx(0, abs=1e-9)
    assert model_bench.model_centre(gm_c_per_unit, 31) == pytest.approx(3e3 * 83)


def test_unit_fit_reports_a_bent_line():
    centres = 3e3 * (52 + np.arange(64)) * (1 + 0.01 * (np.arange(64) - 31.5) / 31.5)
    _, misfit = model_bench.unit_fit(centres)
    assert 0.5 < misfit < 1.5


def test_unit_fit_needs_every_code():
    with pytest.raises(measure.MeasurementError):
        model_bench.unit_fit(3e3 * (52 + np.arange(63)))
    with pytest.raises(measure.MeasurementError):
        model_bench.unit_fit([math.nan] * 64)


# MASTER'S DECISIONS

def search(change, slope=0.01):
    """The six steps of a successive-approximation search against a linear comparator input."""
    steps, code = [], 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        level = slope * (trial - change)
        steps.append({"code": trial, "input": level, "decision": level > 0})
        if level <= 0:
            code = trial
    return steps, code


@pytest.mark.parametrize("change", [29.37, 31.9, 1.5, 62.2])
def test_change_of_decision_from_a_search(change):
    steps, code = search(change)
    assert code == math.ceil(change) - 1
    assert model_bench.change_of_decision(steps) == pytest.approx(change)


def test_change_without_a_bracket_fails():
    steps, _ = search(70)
    with pytest.raises(measure.MeasurementError):
        model_bench.change_of_decision(steps)


def test_decisions_against_the_input_fall_back_to_half_a_code():
    steps = [{"code": 30, "input": 0.002, "decision": False}, {"code": 31, "input": 0.004, "decision": True}]
    assert model_bench.change_of_decision(steps) == pytest.approx(30.5)


def test_calibration_steps_read_code_input_and_decision():
    time = np.arange(0, 20e-6, 10e-9)
    strobe = np.where((time >= 5e-6) & (time < 5.5e-6), SUPPLY, 0.0)
    cmp = np.where(time >= 5.1e-6, SUPPLY, 0.0)
    comparison = np.where(time < 5e-6, 0.004, -0.02)
    bits = [np.full_like(time, SUPPLY if 37 >> position & 1 else 0.0) for position in range(6)]
    steps = model_bench.calibration_steps(time, strobe, cmp, comparison, bits, SUPPLY)
    assert steps == [{"code": 37, "input": pytest.approx(0.004), "decision": True}]


def test_calibration_steps_refuse_a_floating_decision():
    time = np.arange(0, 20e-6, 10e-9)
    strobe = np.where((time >= 5e-6) & (time < 5.5e-6), SUPPLY, 0.0)
    bits = [np.zeros_like(time)] * 6
    with pytest.raises(measure.MeasurementError):
        model_bench.calibration_steps(time, strobe, np.full_like(time, 0.6), np.zeros_like(time), bits, SUPPLY)


# MASTER BLOCKS

TONE = model_bench.TONE_PERIOD_S


def triangle(time, peak_to_peak):
    """A triangle of the tone's period, rising through its first half."""
    phase = np.mod(time / TONE, 1.0)
    return peak_to_peak * (np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) - 0.5)


def square(time, peak_to_peak):
    return np.where(np.mod(time / TONE, 1.0) < 0.5, 0.5, -0.5) * peak_to_peak


def test_code_levels_name_every_bit():
    assert model_bench.code_levels("low", 40) == {"low0": 0, "low1": 0, "low2": 0, "low3": 1, "low4": 0, "low5": 1}
    with pytest.raises(measure.MeasurementError):
        model_bench.code_levels("low", 64)


def coupled(time, source, coupling, level=0.48):
    """A detector input: clamped to level during each reset, then the source's change since release."""
    output = np.full_like(time, level)
    for release in model_bench.TONE_DELAY_S + model_bench.RELEASE_PHASE_S + model_bench.STEP_PERIOD_S * np.arange(9):
        track = (time >= release) & (time < release + model_bench.STEP_PERIOD_S - model_bench.RESET_S)
        output[track] = level + coupling * (source[track] - np.interp(release, time, source))
    return output


def replica_run(gain_per_unit=0.085, ratio=6.6, square_coupling=0.6, replica_coupling=0.57, zero_coupling=0.59):
    """The replica run of a known master, with its replica pair on the square until REPLICA_ZERO_S."""
    time = np.arange(0, model_bench.REPLICA_STOP_S + 1e-9, 2e-9)
    drive_pp = 0.0233
    units = np.where(time < model_bench.REPLICA_CHANGE_S, 52 + model_bench.REPLICA_CODES[0],
                     52 + model_bench.REPLICA_CODES[1])
    drive = square(time, drive_pp)
    tap = ratio * drive
    replica = triangle(time, gain_per_unit * units * drive_pp)
    zero = time < model_bench.REPLICA_ZERO_S
    columns = [np.full_like(time, 0.48), tap, drive, replica,
               coupled(time, 0.5 * tap, square_coupling), coupled(time, -0.5 * tap, square_coupling),
               np.where(zero, coupled(time, 0.5 * tap, zero_coupling), coupled(time, 0.5 * replica, replica_coupling)),
               np.where(zero, coupled(time, -0.5 * tap, zero_coupling), coupled(time, -0.5 * replica, replica_coupling))]
    return time, columns


def test_releases_fall_on_the_calibration_phase():
    assert model_bench.releases(model_bench.REPLICA_ZERO_S) == pytest.approx([11.5e-6, 21.5e-6])
    assert model_bench.releases(model_bench.REPLICA_CHANGE_S) == pytest.approx([31.5e-6, 41.5e-6])
    with pytest.raises(measure.MeasurementError):
        model_bench.releases(5e-6)


def test_replica_figures_of_a_known_master():
    time, columns = replica_run()
    found = model_bench.replica_figures(time, columns)
    assert found["drive"] == pytest.approx(0.0233, rel=1e-3)
    assert found["divider_ratio"] == pytest.approx(6.6, rel=1e-3)
    assert found["square_coupling"] == pytest.approx(0.6, rel=2e-3)
    assert found["gain_per_unit"] == pytest.approx(0.085, rel=2e-3)
    assert found["gain_misfit_pct"] < 0.2
    assert found["replica_coupling"] == pytest.approx(0.57, rel=2e-3)
    assert found["square_top"] == pytest.approx(0.25 * 0.6 * 6.6 * 0.0233, rel=2e-3)
    assert found["step_zero_difference"] == pytest.approx(0.25 * (0.59 - 0.6) * 6.6 * 0.0233, rel=0.02)


def test_step_zero_difference_keeps_its_sign():
    time, columns = replica_run(zero_coupling=0.61)
    assert model_bench.replica_figures(time, columns)["step_zero_difference"] == \
        pytest.approx(0.25 * 0.01 * 6.6 * 0.0233, rel=0.02)


def test_replica_figures_tell_the_couplings_apart():
    time, columns = replica_run(square_coupling=0.57, replica_coupling=0.6)
    found = model_bench.replica_figures(time, columns)
    assert found["square_coupling"] == pytest.approx(0.57, rel=2e-3)
    assert found["replica_coupling"] == pytest.approx(0.6, rel=2e-3)


def test_replica_figures_of_a_dead_node_fail():
    time, columns = replica_run()
    columns[3] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        model_bench.replica_figures(time, columns)
    time, columns = replica_run()
    with pytest.raises(measure.MeasurementError):
        model_bench.replica_figures(time[time < 40e-6], [column[time < 40e-6] for column in columns])


def test_release_phase_of_the_calibrating_run():
    time = np.arange(0, 60e-6, 10e-9)
    strobe = np.where((time >= 46.5e-6) & (time < 47e-6), SUPPLY, 0.0)
    model_bench.check_release_phase(time, strobe, SUPPLY)
    late = np.where((time >= 47.0e-6) & (time < 47.5e-6), SUPPLY, 0.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.check_release_phase(time, late, SUPPLY)


def shape_printout(plateau, cusp):
    lines = [f"hold_error_mv_p{phase} = {value}" for phase, value in enumerate(plateau)]
    lines += [f"hold_error_mv_c{phase} = {value}" for phase, value in enumerate(cusp)]
    return "\n".join(lines) + "\nswing_mv = 40\n"


def test_shape_error_pairs_opposite_phases():
    plateau = [8.0, 8.0, 8.0, 8.0, 9.0, 9.0, 9.0, 9.0]
    cusp = [7.0, 7.5, 8.0, 8.5, 8.0, 8.0, 8.0, 8.0]
    error, spread = model_bench.shape_error(shape_printout(plateau, cusp))
    assert error == pytest.approx(-0.625e-3)
    assert spread == pytest.approx(0.75e-3)


def test_shape_error_spread_in_either_order():
    plateau = [8.0] * 8
    rising = [7.0, 7.5, 8.0, 8.5, 8.0, 8.0, 8.0, 8.0]
    falling = [8.5, 8.0, 7.5, 7.0, 8.0, 8.0, 8.0, 8.0]
    assert model_bench.shape_error(shape_printout(plateau, rising)) == \
        pytest.approx(model_bench.shape_error(shape_printout(plateau, falling)))


@pytest.mark.parametrize("change", [("hold_error_mv_c3 = 8.0\n", ""), ("hold_error_mv_c3 = 8.0", "hold_error_mv_c3 = x")])
def test_garbled_shape_printout_fails(change):
    text = shape_printout([8.0] * 8, [8.0] * 8)
    assert change[0] in text
    with pytest.raises(measure.MeasurementError):
        model_bench.shape_error(text.replace(*change))


def comparator_run(threshold, rising=True, span=1e-3):
    """Strobes every microsecond on a ramp of the hold difference through a threshold."""
    time = np.arange(0, 91e-6, 5e-9)
    clock = np.where((time >= 10.5e-6) & (np.mod(time - 10.5e-6, 1e-6) < 0.5e-6), SUPPLY, 0.0)
    difference = np.interp(time, [0, 10e-6, 10.01e-6, 90e-6], [0, 0, -span, span])
    above = difference > threshold if rising else difference < threshold
    decision = np.zeros_like(time)
    for edge in measure.rising_edges(time, clock, SUPPLY / 2):
        decision[time >= edge + 5e-9] = SUPPLY if np.interp(edge, time, above) > 0.5 else 0.0
    return time, clock, decision, difference


@pytest.mark.parametrize("threshold", [0.0, 0.31e-3, -0.52e-3])
def test_comparator_threshold_of_a_known_offset(threshold):
    found = model_bench.comparator_threshold(*comparator_run(threshold), SUPPLY)
    assert found == pytest.approx(threshold, abs=0.03e-3)


def test_comparator_threshold_of_a_reversed_comparator_fails():
    with pytest.raises(measure.MeasurementError):
        model_bench.comparator_threshold(*comparator_run(0.2e-3, rising=False), SUPPLY)


def test_comparator_threshold_outside_the_ramp_fails():
    with pytest.raises(measure.MeasurementError):
        model_bench.comparator_threshold(*comparator_run(1.5e-3), SUPPLY)


def test_comparator_threshold_of_a_floating_output_fails():
    time, clock, decision, difference = comparator_run(0.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.comparator_threshold(time, clock, np.full_like(time, 0.6), difference, SUPPLY)


# MODEL PRINTOUT AND EDGES

def test_burst_known_answer():
    found = model_bench.read_burst(PRINTOUT, CASES / "model_edges.dat")
    assert found["counts"] == [1, 1, 1, 1, 1, 2, 1, 0]
    assert found["cycles_ok"] == 2
    assert found["idle_edges"] == 1
    assert found["model_code"] == 31


def test_burst_without_a_slicer_edge():
    found = model_bench.read_burst(PRINTOUT, CASES / "model_sweep_no_edges.dat")
    assert found["counts"] == [0] * 8
    assert found["cycles_ok"] == 0
    assert found["idle_edges"] == 0


@pytest.mark.parametrize("text", [
    PRINTOUT.replace("model_code = 31\n", ""),
    PRINTOUT.replace("model_code = 31", "model_code = x"),
    PRINTOUT.replace("model_code = 31", "model_code = nan"),
    PRINTOUT + "model_code = 31\n",
])
def test_garbled_printout_fails(text):
    with pytest.raises(measure.MeasurementError):
        model_bench.read_burst(text, CASES / "model_edges.dat")


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "nan.dat"])
def test_bad_edges_file_fails(name):
    with pytest.raises(measure.MeasurementError):
        model_bench.read_burst(PRINTOUT, CASES / name)


def test_deck_figures_need_their_prefix():
    text = "model_deck envelope_50 = 0.0127\nenvelope_42 = 0.07\n"
    assert model_bench.figures(text, ["envelope_50"], prefix="model_deck ") == {"envelope_50": 0.0127}
    with pytest.raises(measure.MeasurementError):
        model_bench.figures(text, ["envelope_42"], prefix="model_deck ")


# NOISE

def test_noise_density_referred_through_a_gain():
    frequency = np.logspace(3, 7, 201)
    spectrum = 1e-6 * np.sqrt(frequency / 1e3)
    assert model_bench.noise_density(frequency, spectrum, 250e3, 2.0) == pytest.approx(0.5e-6 * math.sqrt(250), rel=1e-6)


def test_noise_density_outside_the_sweep_fails():
    frequency = np.logspace(3, 7, 201)
    with pytest.raises(measure.MeasurementError):
        model_bench.noise_density(frequency, np.ones_like(frequency), 50e6, 1.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.noise_density(frequency, np.ones_like(frequency), 250e3, 0.0)


# PARAMETERS

def parameters():
    return {name: 1.0 for name in model_bench.PARAMETERS}


def test_parameters_are_written_for_the_model(tmp_path):
    model_bench.write_parameters(tmp_path, parameters())
    lines = (tmp_path / "model_parameters.svh").read_text().splitlines()
    assert len(lines) == len(model_bench.PARAMETERS)
    assert lines[0] == "`define DETECTOR_GAIN 1.000000000e+00"


def test_missing_or_nan_parameter_fails(tmp_path):
    values = parameters()
    del values["SLICER_OFFSET"]
    with pytest.raises(measure.MeasurementError):
        model_bench.write_parameters(tmp_path, values)
    values = parameters() | {"SLICER_OFFSET": math.nan}
    with pytest.raises(measure.MeasurementError):
        model_bench.write_parameters(tmp_path, values)


# MODEL IN ICARUS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_biquad_centres_on_its_equation(tmp_path):
    values = parameters() | {"BIQUAD_GM_C_PER_UNIT": 2 * math.pi * 3e3, "BIQUAD_QUALITY": 4.3}
    model_bench.write_parameters(tmp_path, values)
    image = model_bench.build(tmp_path, "biquad_response", model_bench.STEP_S, "biquad_response")
    centre = model_bench.response(tmp_path, image, 31, 3e3 * 83, "response")
    assert centre == pytest.approx(3e3 * 83, rel=5e-4)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_without_parameters_does_not_build(tmp_path):
    with pytest.raises(model_bench.deck.DeckError):
        model_bench.build(tmp_path, "biquad_response", model_bench.STEP_S, "biquad_response")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_refuses_an_unreadable_plusarg(tmp_path):
    model_bench.write_parameters(tmp_path, parameters())
    image = model_bench.build(tmp_path, "biquad_response", model_bench.STEP_S, "biquad_response")
    with pytest.raises(model_bench.deck.DeckError):
        model_bench.run_tool(["vvp", "-n", image, "+code=30.0", "+start_hz=2e5", "+stop_hz=3e5", "+points=3",
                              "+response=response.dat"], tmp_path, 1, "response")


def master_parameters(shape_error):
    """A master whose held difference crosses zero at 82 units less shape_error over 0.25 mV a unit."""
    return parameters() | {"MASTER_DRIVE": 0.02, "MASTER_DIVIDER_RATIO": 8.2, "MASTER_SQUARE_COUPLING": 0.5,
                           "MASTER_GAIN_PER_UNIT": 0.1, "MASTER_REPLICA_COUPLING": 0.5,
                           "MASTER_HOLD_SHAPE_ERROR": shape_error, "MASTER_STORED_OFFSET": 0.0}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_master_searches_to_its_equation(tmp_path):
    model_bench.write_parameters(tmp_path, master_parameters(-0.1e-3))
    image = model_bench.build(tmp_path, "channel_model", model_bench.STEP_S, "channel_model")
    found = model_bench.burst(tmp_path, image, None, "quiet", idle_us=1)
    assert found["model_master_change_code"] == pytest.approx(30.4, abs=1e-4)
    assert found["model_code"] == 30


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_master_with_a_falling_replica_fails(tmp_path):
    model_bench.write_parameters(tmp_path, master_parameters(0.0) | {"MASTER_GAIN_PER_UNIT": -0.1})
    image = model_bench.build(tmp_path, "channel_model", model_bench.STEP_S, "channel_model")
    with pytest.raises(model_bench.deck.DeckError):
        model_bench.burst(tmp_path, image, None, "quiet", idle_us=1)


def test_single_edge_share_of_known_edges():
    assert model_bench.single_edge_share(CASES / "model_edges.dat", 119e-6, 151e-6) == pytest.approx(75)
    with pytest.raises(measure.MeasurementError):
        model_bench.single_edge_share(CASES / "model_edges.dat", 119e-6, 121e-6)

import math
import shutil

import numpy as np
import pytest

from tools import measure, model_bench

from tests.test_measure import CASES

SUPPLY = 1.2
PRINTOUT = """model_cal_time_us = 82.0000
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


def test_single_edge_share_of_known_edges():
    assert model_bench.single_edge_share(CASES / "model_edges.dat", 119e-6, 151e-6) == pytest.approx(75)
    with pytest.raises(measure.MeasurementError):
        model_bench.single_edge_share(CASES / "model_edges.dat", 119e-6, 121e-6)

import math
import shutil

import numpy as np
import pytest

from tools import measure, model_sweep

from tests.test_measure import CASES
from tests.test_model import PRINTOUT

RUN = CASES / "model_sweep_run"


def sample(seed, error, cycles_42=4, cycles_50=4, code=30):
    return {"seed": seed, "master_codes": 0.0, "slicer_mv": 0.0, "code": code, "centre_error_pct": error,
            "cycles_ok_42": cycles_42, "cycles_ok_50": cycles_50}


# PARAMETERS

def test_parameters_of_a_run_folder():
    values = model_sweep.read_parameters(RUN)
    assert values["SLICER_OFFSET"] == pytest.approx(0.66e-3, rel=1e-3)
    assert values["SLICER_GAIN"] == pytest.approx(7.6947, rel=1e-4)
    assert values["MASTER_DIVIDER_RATIO"] == pytest.approx(6.5903, rel=1e-4)
    assert values["BIQUAD_GM_C_PER_UNIT"] == pytest.approx(18733.8, rel=1e-5)


def test_parameters_that_disagree_fail(tmp_path):
    shutil.copy(RUN / "parameters.json", tmp_path)
    shutil.copy(CASES / "model_sweep_sign_swapped.svh", tmp_path / "model_parameters.svh")
    with pytest.raises(measure.MeasurementError):
        model_sweep.read_parameters(tmp_path)


@pytest.mark.parametrize("change", [
    ("`define NOISE_FILTER_INPUT 1.377076449e-05", ""),
    ("`define NOISE_FILTER_INPUT 1.377076449e-05", "`define NOISE_FILTER_INPUT x"),
    ("`define SLICER_GAIN", "SLICER_GAIN"),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    shutil.copy(RUN / "parameters.json", tmp_path)
    header = (RUN / "model_parameters.svh").read_text()
    assert change[0] in header
    (tmp_path / "model_parameters.svh").write_text(header.replace(change[0], change[1]))
    with pytest.raises(measure.MeasurementError):
        model_sweep.read_parameters(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        model_sweep.read_parameters(tmp_path)


# BURST

def test_burst_known_answer():
    assert model_sweep.read_burst(PRINTOUT, CASES / "model_edges.dat") == (2, 31)


def test_burst_without_edges_counts_none():
    assert model_sweep.read_burst(PRINTOUT, CASES / "model_sweep_no_edges.dat") == (0, 31)


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat"])
def test_burst_with_a_bad_edges_file_fails(name):
    with pytest.raises(measure.MeasurementError):
        model_sweep.read_burst(PRINTOUT, CASES / name)


# LEVELS

def test_sweep_stops_two_levels_past_the_first_failure():
    counts = {-30: 4, -31: 4, -32: 4, -33: 3, -34: 4, -35: 0, -36: 4}
    asked = []

    def cycles_at(level):
        asked.append(level)
        return counts[level]

    levels = model_sweep.sweep(cycles_at, start=-30, step=1, floor=-36, past=2)
    assert asked == [-30, -31, -32, -33, -34, -35]
    assert model_sweep.sensitivity(levels) == -32


def test_sweep_without_a_failure_ends_at_the_floor():
    levels = model_sweep.sweep(lambda level: 4, start=-30, step=2, floor=-40, past=2)
    assert [level for level, _ in levels] == [-30, -32, -34, -36, -38, -40]
    assert model_sweep.sensitivity(levels) == -40
    assert model_sweep.sensitivity_text(levels) == "below -40 (no failure)"


def test_sensitivity_counts_a_failed_run_as_failing():
    assert model_sweep.sensitivity([(-30, 4), (-31, None), (-32, 4)]) == -30
    assert model_sweep.sensitivity([(-30, 3), (-31, 4)]) is None


def test_sensitivity_needs_falling_levels():
    with pytest.raises(measure.MeasurementError):
        model_sweep.sensitivity([(-31, 4), (-30, 4)])
    with pytest.raises(measure.MeasurementError):
        model_sweep.sensitivity([])


# SAMPLES

def test_offsets_are_fixed_by_the_seed_and_scale_with_the_slicer_gain():
    master, slicer = model_sweep.draw_offsets(7, 7.0)
    assert model_sweep.draw_offsets(7, 7.0) == (master, slicer)
    again, halved = model_sweep.draw_offsets(7, 14.0)
    assert again == master
    assert halved == pytest.approx(slicer / 2)
    draws = np.array([model_sweep.draw_offsets(seed, 7.0) for seed in range(1, 2001)])
    assert np.std(draws[:, 0]) == pytest.approx(3.23, rel=0.06)
    assert np.std(draws[:, 1]) == pytest.approx(2.6 / 7.0, rel=0.06)
    assert abs(np.mean(draws[:, 0])) < 0.25
    with pytest.raises(measure.MeasurementError):
        model_sweep.draw_offsets(1, -7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_known_samples(order):
    samples = [sample(1, 2.0), sample(2, -10.0, cycles_42=3), sample(3, 4.0, cycles_50=None)][::order]
    summary = model_sweep.summarise_samples(samples)
    assert summary["mean"] == pytest.approx(-4 / 3)
    assert summary["sigma"] == pytest.approx(math.sqrt(1032 / 9 / 2))
    assert summary["worst"] == -10.0 and summary["worst_seed"] == 2
    assert (summary["beyond"], summary["fail_42"], summary["fail_50"]) == (1, 1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_equal_magnitudes_does_not_follow_the_order(order):
    summary = model_sweep.summarise_samples([sample(1, -9.0), sample(2, 9.0), sample(3, 1.0)][::order])
    assert summary["worst"] == 9.0 and summary["beyond"] == 2


def test_summary_needs_finished_samples():
    with pytest.raises(measure.MeasurementError):
        model_sweep.summarise_samples([sample(1, None), sample(2, 3.0)])


# TABLE FILE

def test_table_known_answer():
    runs, levels, samples = model_sweep.read_table((CASES / "model_sweep_table.txt").read_text())
    assert runs == {"tt": "build/model_sweep/signoff/spec/model/tt"}
    assert levels[("tt", False)] == [(-30, 4), (-31, 4), (-32, 3), (-33, 4), (-34, None)]
    assert model_sweep.sensitivity(levels[("tt", False)]) == -31
    assert model_sweep.sensitivity(levels[("tt", True)]) == -30
    assert [item["centre_error_pct"] for item in samples] == [-2.1852, -9.346, 1.394]
    found = model_sweep.failures(levels, samples)
    assert "tt without noise: the run at -34 dBm did not finish" in found
    assert "tt without noise: four good cycles again at -33 dBm, below the first failure at -32 dBm" in found
    assert any(line.startswith("sample 2 (tt): centre error -9.35%") for line in found)
    assert "sample 3 (tt): cycles_ok 2 at -42 dBm" in found
    assert len(found) == 4


def test_table_round_trip(tmp_path):
    runs, levels, samples = model_sweep.read_table((CASES / "model_sweep_table.txt").read_text())
    model_sweep.write_table(tmp_path / "table.txt", runs, levels, samples)
    assert model_sweep.read_table((tmp_path / "table.txt").read_text()) == (runs, levels, samples)


@pytest.mark.parametrize("text", [
    (CASES / "model_sweep_table_garbled.txt").read_text(),
    "run tt somewhere\nlevel tt quiet -30 four pass\n",
    "run tt somewhere\nlevel tt loud -30 4 pass\n",
    "run tt somewhere\nlevel tt quiet -30 nan fail\n",
    "run tt somewhere\nlevel tt quiet none 4 pass\n",
    "run tt somewhere\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(measure.MeasurementError):
        model_sweep.read_table(text)

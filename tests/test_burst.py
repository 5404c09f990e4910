import shutil

import pytest

from tools import burst_post, measure

from tests.test_measure import CASES

SUPPLY = 1.2
START = 38e-6


def run_folder(tmp_path, *names):
    for name in names:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


# EDGES IN A WINDOW

def test_edges_between_counts_the_open_end_out():
    edges = [1e-6, 2e-6, 3e-6, 4e-6]
    assert measure.edges_between(edges, 2e-6, 4e-6) == 2
    assert measure.edges_between(edges, 0, 1e-6) == 0


def test_edges_between_refuses_a_reversed_window():
    with pytest.raises(measure.MeasurementError):
        measure.edges_between([1e-6], 3e-6, 2e-6)


# CALIBRATING RUN

def test_calibration_known_answer(tmp_path):
    cal_time, code, vtn = burst_post.calibration(run_folder(tmp_path, "burst_cal.dat"), SUPPLY)
    assert cal_time == pytest.approx(72e-6, abs=0.01e-6)
    assert code == 31
    assert vtn == pytest.approx(0.45)


def test_calibration_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        burst_post.calibration(tmp_path, SUPPLY)


def test_calibration_of_a_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "burst_cal.dat")
    with pytest.raises(measure.MeasurementError):
        burst_post.calibration(tmp_path, SUPPLY)


# DETECTION RUN

def test_detection_known_answer(tmp_path):
    found = burst_post.detection(run_folder(tmp_path, "burst_rf.dat"), SUPPLY, START)
    assert found["code"] == 31
    assert found["loaded"] == pytest.approx(14e-6, abs=0.2e-6)
    assert found["idle"] == 1
    assert found["counts"] == [0, 1, 1, 1, 1, 1, 2, 1]
    assert measure.cycles_ok(found["counts"]) == 3


def test_detection_refuses_a_short_idle_window(tmp_path):
    with pytest.raises(measure.MeasurementError):
        burst_post.detection(run_folder(tmp_path, "burst_rf.dat"), SUPPLY, 30e-6)


def test_detection_refuses_a_run_that_ends_inside_the_burst(tmp_path):
    with pytest.raises(measure.MeasurementError):
        burst_post.detection(run_folder(tmp_path, "burst_rf.dat"), SUPPLY, 42e-6)


def test_detection_of_nan_fails(tmp_path):
    shutil.copy(CASES / "nan.dat", tmp_path / "burst_rf.dat")
    with pytest.raises(measure.MeasurementError):
        burst_post.detection(tmp_path, SUPPLY, START)


# FIGURES

def test_report_prints_the_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(burst_post, "deck_time", lambda name: START)
    burst_post.report(run_folder(tmp_path, "burst_cal.dat", "burst_rf.dat"), SUPPLY)
    lines = capsys.readouterr().out.splitlines()
    for line in ("cal_time_us = 72.000", "code = 31", "idle_edges = 1", "cycles_ok = 3", "function_ok = 0"):
        assert line in lines


def test_report_refuses_a_detection_run_at_another_code(tmp_path, monkeypatch):
    monkeypatch.setattr(burst_post, "deck_time", lambda name: START)
    folder = run_folder(tmp_path, "burst_cal.dat", "burst_rf.dat")
    text = (folder / "burst_cal.dat").read_text().splitlines()
    rows = [text[0]] + [" ".join(row.split()[:5] + ["0.0"] + row.split()[6:]) for row in text[1:]]
    (folder / "burst_cal.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasurementError):
        burst_post.report(folder, SUPPLY)


def test_burst_start_is_read_from_the_detection_deck():
    assert burst_post.deck_time("t_burst") > burst_post.IDLE_SPAN_S

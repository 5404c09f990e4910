import math
from pathlib import Path

import numpy as np
import pytest

from tools import measure

CASES = Path(__file__).resolve().parent / "cases"


def corner_errors():
    pairs = []
    for line in (CASES / "corner_errors.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            pairs.append((name, float(value)))
    return pairs


# CENTRE FREQUENCY

def test_known_bandpass_centre_within_0p2_percent():
    table = measure.read_table(CASES / "bandpass_f0_251300_q4.dat", 2)
    centre = measure.centre_frequency(table[:, 0], table[:, 1])
    assert abs(centre / 251.3e3 - 1) < 0.002


def test_centre_is_not_off_by_a_factor_of_two():
    table = measure.read_table(CASES / "bandpass_f0_251300_q4.dat", 2)
    centre = measure.centre_frequency(table[:, 0] * 2, table[:, 1])
    assert abs(centre / 502.6e3 - 1) < 0.002


def test_rejection_of_known_bandpass():
    table = measure.read_table(CASES / "bandpass_f0_251300_q4.dat", 2)
    for frequency in (125e3, 500e3):
        ratio = frequency / 251.3e3
        expected = 10 * math.log10(1 + 16 * (ratio - 1 / ratio) ** 2)
        assert measure.rejection(table[:, 0], table[:, 1], frequency) == pytest.approx(expected, abs=0.3)


def test_rejection_sign_is_positive_below_peak():
    table = measure.read_table(CASES / "bandpass_f0_251300_q4.dat", 2)
    assert measure.rejection(table[:, 0], table[:, 1], 125e3) > 12


def test_peak_at_sweep_end_fails():
    table = measure.read_table(CASES / "bandpass_f0_251300_q4.dat", 2)
    keep = table[:, 0] < 200e3
    with pytest.raises(measure.MeasurementError):
        measure.centre_frequency(table[keep, 0], table[keep, 1])


# EDGES

def slicer():
    table = measure.read_table(CASES / "slicer_edges.dat", 2)
    return table[:, 0], table[:, 1]


def test_edges_per_cycle_of_known_waveform():
    time, level = slicer()
    edges = measure.rising_edges(time, level, 0.6)
    assert measure.edges_per_cycle(edges, 0.0, 4e-6, 8) == [1, 2, 1, 0, 1, 1, 1, 1]
    assert measure.cycles_ok(measure.edges_per_cycle(edges, 0.0, 4e-6, 8)) == 4


def test_falling_edge_is_not_counted_as_rising():
    time, level = slicer()
    counts = measure.edges_per_cycle(measure.rising_edges(time, level, 0.6), 0.0, 4e-6, 8)
    assert counts[3] == 0
    reversed_counts = measure.edges_per_cycle(measure.rising_edges(time, 1.2 - level, 0.6), 0.0, 4e-6, 8)
    assert reversed_counts == [1, 2, 0, 1, 1, 1, 1, 1]


def test_cycles_ok_counts_only_single_edges():
    assert measure.cycles_ok([0, 0, 0, 0, 1, 2, 1, 0]) == 2


def test_cycles_ok_needs_eight_cycles():
    with pytest.raises(measure.MeasurementError):
        measure.cycles_ok([1, 1, 1, 1, 1])


# CALIBRATION

def test_calibration_time_from_release():
    time, (reset, done) = measure.wrdata_columns(measure.read_table(CASES / "calibration.dat", 4), 2)
    assert measure.calibration_time(time, reset, done, 1.2) == pytest.approx(81.2e-6, abs=0.11e-6)


def test_calibration_without_done_fails():
    time, (reset, done) = measure.wrdata_columns(measure.read_table(CASES / "calibration.dat", 4), 2)
    with pytest.raises(measure.MeasurementError):
        measure.calibration_time(time, reset, np.zeros(len(time)), 1.2)


def test_code_from_bits_least_significant_first():
    assert measure.code_from_bits([1.2, 0.0, 1.2, 0.0, 0.0, 1.2], 1.2) == 37


def test_code_between_levels_fails():
    with pytest.raises(measure.MeasurementError):
        measure.code_from_bits([1.2, 0.6, 0.0, 0.0, 0.0, 0.0], 1.2)


def test_railed_codes():
    assert measure.railed(0) and measure.railed(63)
    assert not measure.railed(1) and not measure.railed(62) and not measure.railed(32)


# WORST CASE

def test_worst_is_the_same_in_either_order():
    pairs = corner_errors()
    assert measure.worst(pairs, "max") == measure.worst(list(reversed(pairs)), "max") == ("fast_hot", 3.5)
    assert measure.worst(pairs, "min") == measure.worst(list(reversed(pairs)), "min") == ("tt", 1.25)


def test_worst_takes_unequal_values_in_both_orders():
    assert measure.worst([("a", 1.0), ("b", 2.0)], "max") == ("b", 2.0)
    assert measure.worst([("b", 2.0), ("a", 1.0)], "max") == ("b", 2.0)


def test_worst_rejects_nan():
    with pytest.raises(measure.MeasurementError):
        measure.worst([("tt", 1.0), ("ss", float("nan"))], "max")


# BAD INPUT

@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "nan.dat"])
def test_bad_input_fails_clearly(name):
    with pytest.raises(measure.MeasurementError) as error:
        measure.read_table(CASES / name, 2)
    assert name in str(error.value)


def test_short_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.centre_frequency([1e5, 2e5], [1.0, 0.5])

"""Measurements of the channel's simulated waveforms and sweeps."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or sweep that cannot give the figure asked for."""


# READING

def read_table(path, columns):
    """Read an ngspice wrdata file into a float array of the given number of columns.

    Lines that begin with # are comments. A missing or empty file, a line that is not numeric, a
    short row or a NaN is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a numeric row: {line.strip()[:60]!r}") from None
        if len(values) < columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if not rows:
        raise MeasurementError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinite values")
    return table


def wrdata_columns(table, signals):
    """Split a wrdata table of (x, y) pairs into x and one column a signal.

    wrdata writes the scale before every vector, so the scale of the first pair is kept and
    the others must agree with it.
    """
    if table.shape[1] != 2 * signals:
        raise MeasurementError(f"{table.shape[1]} columns for {signals} signals")
    scale = table[:, 0]
    for index in range(1, signals):
        if not np.allclose(table[:, 2 * index], scale, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(scale))):
            raise MeasurementError("the signals do not share one scale")
    return scale, [table[:, 2 * index + 1] for index in range(signals)]


def _checked(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"{name}: scale and values differ in shape")
    if len(x) < 3:
        raise MeasurementError(f"{name}: fewer than three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name}: the scale does not increase")
    return x, y


# FREQUENCY RESPONSE

def centre_frequency(frequency, magnitude):
    """Peak of a band-pass response, interpolated by a parabola in dB against log frequency.

    A second-order band-pass is symmetric in log frequency, so the vertex of the parabola
    through the highest point and its two neighbours sits close to f0 even on a coarse sweep.
    """
    frequency, magnitude = _checked(frequency, magnitude, "centre_frequency")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("centre_frequency: frequency and magnitude must be positive")
    level = 20 * np.log10(magnitude)
    top = int(np.argmax(level))
    if top == 0 or top == len(level) - 1:
        raise MeasurementError("centre_frequency: the peak lies at the end of the sweep")
    x = np.log10(frequency[top - 1:top + 2])
    y = level[top - 1:top + 2]
    curvature, slope, _ = np.polyfit(x, y, 2)
    if curvature >= 0:
        raise MeasurementError("centre_frequency: no maximum near the highest point")
    return 10 ** (-slope / (2 * curvature))


def level_at(frequency, magnitude, at):
    """Response in dB at one frequency, interpolated linearly in log frequency."""
    frequency, magnitude = _checked(frequency, magnitude, "level_at")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"level_at: {at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


def rejection(frequency, magnitude, at):
    """How far the response at one frequency lies below the peak, in dB (positive is below)."""
    frequency, magnitude = _checked(frequency, magnitude, "rejection")
    peak = float(np.max(20 * np.log10(magnitude)))
    return peak - level_at(frequency, magnitude, at)


def _half_power(frequency, magnitude, name):
    frequency, magnitude = _checked(frequency, magnitude, name)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasurementError(f"{name}: frequency and magnitude must be positive")
    level = 20 * np.log10(magnitude)
    top = int(np.argmax(level))
    return np.log10(frequency), level, top, level[top] - 10 * math.log10(2)


def edge_below(frequency, magnitude):
    """The -3 dB point below the peak, interpolated linearly in dB against log frequency."""
    scale, level, top, edge = _half_power(frequency, magnitude, "edge_below")
    under = np.nonzero(level[:top] < edge)[0]
    if len(under) == 0:
        raise MeasurementError("edge_below: the response does not fall 3 dB below the peak within the sweep")
    low = under[-1]
    return float(10 ** np.interp(edge, level[low:low + 2], scale[low:low + 2]))


def edge_above(frequency, magnitude):
    """The -3 dB point above the peak, interpolated linearly in dB against log frequency."""
    scale, level, top, edge = _half_power(frequency, magnitude, "edge_above")
    under = np.nonzero(level[top:] < edge)[0]
    if len(under) == 0:
        raise MeasurementError("edge_above: the response does not fall 3 dB above the peak within the sweep")
    high = top + under[0]
    return float(10 ** np.interp(edge, level[high - 1:high + 1][::-1], scale[high - 1:high + 1][::-1]))


def quality_factor(frequency, magnitude):
    """Q of a band-pass response: its centre over its -3 dB bandwidth."""
    return centre_frequency(frequency, magnitude) / (edge_above(frequency, magnitude) - edge_below(frequency, magnitude))


# EDGES

def rising_edges(time, voltage, threshold):
    """Times at which the voltage crosses the threshold going up, interpolated between points."""
    time, voltage = _checked(time, voltage, "rising_edges")
    above = voltage > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def edges_per_cycle(edges, start, period, cycles):
    """Number of edges falling in each of the cycles that begin at start, one period apart."""
    if period <= 0 or cycles < 1:
        raise MeasurementError("edges_per_cycle: period and cycle count must be positive")
    counts = [0] * cycles
    for edge in edges:
        index = math.floor((edge - start) / period)
        if 0 <= index < cycles:
            counts[index] += 1
    return counts


def edges_between(edges, start, stop):
    """Number of edges at or after start and before stop."""
    if stop <= start:
        raise MeasurementError("edges_between: the window closes before it opens")
    return sum(1 for edge in edges if start <= edge < stop)


def cycles_ok(counts, first=5, last=8):
    """How many of the cycles first to last (counted from 1) hold exactly one edge."""
    if len(counts) < last:
        raise MeasurementError(f"cycles_ok: {len(counts)} cycles counted, {last} needed")
    return sum(1 for count in counts[first - 1:last] if count == 1)


# CALIBRATION

def first_crossing(time, voltage, threshold, after=None):
    """First upward crossing of the threshold, after a given time if one is given."""
    edges = rising_edges(time, voltage, threshold)
    if after is not None:
        edges = [edge for edge in edges if edge >= after]
    if not edges:
        raise MeasurementError("no rising crossing found")
    return edges[0]


def calibration_time(time, reset, done, supply):
    """Time from the release of rst_n to the rise of cal_done, both taken at half supply."""
    release = first_crossing(time, reset, supply / 2)
    finish = first_crossing(time, done, supply / 2, after=release)
    return finish - release


def code_from_bits(levels, supply, margin=0.2):
    """The code from the output bits, least significant first, read against half supply.

    A level within margin times the supply of the middle is neither a 0 nor a 1, and is an error.
    """
    if len(levels) == 0:
        raise MeasurementError("code_from_bits: no bits")
    code = 0
    for position, level in enumerate(levels):
        if not math.isfinite(level):
            raise MeasurementError(f"code_from_bits: bit {position} is not a number")
        if abs(level - supply / 2) < margin * supply:
            raise MeasurementError(f"code_from_bits: bit {position} sits at {level:.3f} V, no logic level")
        if level > supply / 2:
            code |= 1 << position
    return code


def railed(code, bits=6):
    """True when a search ended at either end of the code range."""
    return code in (0, (1 << bits) - 1)


# CORNERS

def worst(figures, sense):
    """The worst of a set of corner figures, as (corner, value).

    sense is "max" when a large value is worse and "min" when a small one is. Ties go to the
    corner name that sorts first, so the answer never depends on the order of the input.
    """
    if sense not in ("max", "min"):
        raise MeasurementError(f"worst: sense must be max or min, not {sense!r}")
    items = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if not items:
        raise MeasurementError("worst: no figures")
    for corner, value in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"worst: {corner} has no finite figure")
    sign = -1 if sense == "max" else 1
    return min(items, key=lambda item: (sign * item[1], item[0]))

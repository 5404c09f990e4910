"""Figures of the burst bench from its two runs: calibration, then idle window and burst."""

import os
import re
import sys
from pathlib import Path

from tools import measure

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 8
PERIOD_S = 4e-6
CAL_LIMIT_S = 100e-6
IDLE_SPAN_S = 20e-6


def deck_time(name, deck=ROOT / "benches/burst_rf.sp"):
    """A time parameter in microseconds as the detection deck sets it."""
    text = Path(deck).read_text()
    match = re.search(rf"(?m)^\.param\b.*\b{name}\s*=\s*([\d.]+)u\b", text)
    if not match:
        raise measure.MeasurementError(f"{deck} sets no {name} in microseconds")
    return float(match[1]) * 1e-6


def calibration(folder, supply):
    """cal_time, code and final vtn of the calibrating run."""
    table = measure.read_table(Path(folder, "burst_cal.dat"), 18)
    time, (reset, done, *bits, vtn) = measure.wrdata_columns(table, 9)
    try:
        cal_time = measure.calibration_time(time, reset, done, supply)
    except measure.MeasurementError:
        raise measure.MeasurementError("cal_done did not rise in the calibrating run") from None
    code = measure.code_from_bits([bit[-1] for bit in bits], supply)
    return cal_time, code, vtn[-1]


def detection(folder, supply, start):
    """Slicer edges of the detection run, with the times it needs to count them."""
    table = measure.read_table(Path(folder, "burst_rf.dat"), 24)
    time, (reset, done, *rest) = measure.wrdata_columns(table, 12)
    bits, bit_out, vtn = rest[:6], rest[6], rest[7]
    # A run that starts from its operating point with the code loaded has cal_done high at once.
    loaded = time[0] if done[0] > supply / 2 else measure.first_crossing(time, done, supply / 2)
    if start - loaded < IDLE_SPAN_S:
        raise measure.MeasurementError(f"the idle window is {(start - loaded) * 1e6:.1f} us, "
                                       f"{IDLE_SPAN_S * 1e6:.0f} us needed")
    if time[-1] < start + CYCLES * PERIOD_S:
        raise measure.MeasurementError("the run ends before the burst does")
    edges = measure.rising_edges(time, bit_out, supply / 2)
    return {
        "code": measure.code_from_bits([bit[-1] for bit in bits], supply),
        "loaded": loaded,
        "edges": edges,
        "idle": measure.edges_between(edges, loaded, start),
        "counts": measure.edges_per_cycle(edges, start, PERIOD_S, CYCLES),
        "vtn": vtn[-1],
    }


def report(folder, supply):
    """Print the bench's figures; raises MeasurementError when a run cannot give them."""
    start = deck_time("t_burst")
    cal_time, code, _ = calibration(folder, supply)
    found = detection(folder, supply, start)
    if found["code"] != code:
        raise measure.MeasurementError(f"the detection run carries code {found['code']}, not {code}")
    good = measure.cycles_ok(found["counts"])
    function = int(cal_time <= CAL_LIMIT_S and not measure.railed(code) and good == 4)

    print("edges by cycle: " + " ".join(str(count) for count in found["counts"]))
    print(f"cal_time_us = {cal_time * 1e6:.3f}")
    print(f"code = {code}")
    print(f"idle_edges = {found['idle']}")
    print(f"cycles_ok = {good}")
    print(f"function_ok = {function}")


def main():
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    report(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

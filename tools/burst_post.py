"""Figures of the burst bench: slicer edges in each subcarrier cycle and the function check."""

import os
import re
import sys
from pathlib import Path

from tools import measure

CYCLES = 8
PERIOD_S = 4e-6
CAL_LIMIT_S = 100e-6


def burst_start(root):
    """t_burst as the burst deck sets it, so the cycles are counted where the RF starts."""
    text = Path(root, "benches/burst.sp").read_text()
    match = re.search(r"(?m)^\.param\b.*\bt_burst\s*=\s*([\d.]+)u\b", text)
    if not match:
        raise measure.MeasurementError("benches/burst.sp sets no t_burst in microseconds")
    return float(match[1]) * 1e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    start = burst_start(Path(__file__).resolve().parent.parent)

    time, (reset, done, *bits, bit_out) = measure.wrdata_columns(measure.read_table(folder / "burst.dat", 18), 9)
    cal_time = measure.calibration_time(time, reset, done, supply)
    code = measure.code_from_bits([bit[-1] for bit in bits], supply)
    if time[-1] < start + CYCLES * PERIOD_S:
        raise measure.MeasurementError("the run ends before the burst does")

    edges = measure.rising_edges(time, bit_out, supply / 2)
    counts = measure.edges_per_cycle(edges, start, PERIOD_S, CYCLES)
    quiet = [edge for edge in edges if start - 10e-6 <= edge < start]
    good = measure.cycles_ok(counts)
    function = int(cal_time <= CAL_LIMIT_S and not measure.railed(code) and good == 4)

    print("edges by cycle: " + " ".join(str(count) for count in counts))
    print(f"cal_time_us = {cal_time * 1e6:.3f}")
    print(f"code = {code}")
    print(f"idle_edges = {len(quiet)}")
    print(f"cycles_ok = {good}")
    print(f"function_ok = {function}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

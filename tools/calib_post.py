"""Figures of the calib bench: calibration time, listening current and the code found."""

import os
import sys
from pathlib import Path

import numpy as np

from tools import measure

# The listening window opens once the master has powered down and its nodes have settled.
LISTEN_DELAY_S = 5e-6
LISTEN_SPAN_S = 20e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if supply is None:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    time, (reset, done, *bits, current, bit_out) = measure.wrdata_columns(measure.read_table(folder / "calib.dat", 20), 10)
    release = measure.first_crossing(time, reset, supply / 2)
    finish = measure.first_crossing(time, done, supply / 2, after=release)
    code = measure.code_from_bits([bit[-1] for bit in bits], supply)

    start, stop = finish + LISTEN_DELAY_S, finish + LISTEN_DELAY_S + LISTEN_SPAN_S
    if stop > time[-1]:
        raise measure.MeasurementError("the run ends before the listening window closes")
    window = (time >= start) & (time <= stop)
    # The supply source's current flows into its positive node, so the channel draws -i.
    span_time, span_current = time[window], current[window]
    charge = np.sum((span_current[1:] + span_current[:-1]) / 2 * np.diff(span_time))
    listen = -charge / (span_time[-1] - span_time[0])

    print(f"cal_time_us = {(finish - release) * 1e6:.3f}")
    print(f"listen_ua = {listen * 1e6:.3f}")
    # Idle edges are counted from cal_done, because the master's power-down disturbs the
    # filter there, with the tone still running and no RF.
    edges = measure.rising_edges(time, bit_out, supply / 2)
    print(f"idle_edges = {measure.edges_between(edges, finish, stop)}")
    print(f"code = {code}")
    print(f"code_railed = {int(measure.railed(code))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

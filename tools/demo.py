"""Take the filter's response at the burst bench's code, summarise the run and plot its main curves."""

# This script generated the plots in doc/plots from the schematic runs that `make demo` starts.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tools import burst_post, deck, measure

ROOT = Path(__file__).resolve().parent.parent
BURST = ROOT / "build/signoff/teatunewake.sim.burst/spec/burst/tt"
PLOTS = ROOT / "doc/plots"
SUPPLY = 1.2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--burst", type=Path, default=BURST, help="run folder of the burst bench at tt")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    code, cal_time, idle, counts = plot_burst(args.burst)
    centre = plot_filter(args.burst, code)
    print(f"code = {code}")
    print(f"cal_done after reset release = {cal_time * 1e6:.2f} us")
    print(f"rising edges between cal_done and the burst = {idle}")
    print("rising edges in cycles 1 to 8: " + " ".join(map(str, counts)))
    print(f"centre after calibration = {centre / 1e3:.2f} kHz")
    print(f"plots written to {PLOTS.relative_to(ROOT)}")
    return 0


def response(folder, code, name):
    """The receiver's AC response at a loaded code, run beside the burst bench's own runs."""
    text = deck.compose(ROOT / "benches/centre_ac.sp", folder / "header.spice", folder / "cells.spice",
                        {"code_in": code})
    deck.run(text, folder, name, minutes=10)
    Path(folder, "centre_ac.dat").rename(folder / f"{name}.dat")
    return measure.read_table(folder / f"{name}.dat", 2)


def plot_filter(folder, code):
    calibrated = response(folder, code, "demo_ac")
    midscale = response(folder, 32, "demo_uncal")
    centre = measure.centre_frequency(calibrated[:, 0], calibrated[:, 1])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for table, label in ((midscale, "code 32"), (calibrated, "calibrated code")):
        axis.semilogx(table[:, 0] / 1e3, 20 * measure.np.log10(table[:, 1]), label=label)
    axis.axvline(250, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("preamp input to biquad output (dB)")
    axis.set_title(f"Band-pass response, schematic, tt (f0 {centre / 1e3:.1f} kHz)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "biquad_response.png")
    return centre


def plot_burst(folder):
    cal_time, code, _ = burst_post.calibration(folder, SUPPLY)
    start = burst_post.deck_time("t_burst")
    found = burst_post.detection(folder, SUPPLY, start)
    table = measure.read_table(folder / "burst_rf.dat", 24)
    time, signals = measure.wrdata_columns(table, 12)
    bit_out = signals[8]
    stop = start + burst_post.CYCLES * burst_post.PERIOD_S
    window = time > found["loaded"] - 2e-6

    # Edges outside the burst are findings of their own, so the plot spans the idle window too.
    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot(time[window] * 1e6, bit_out[window], linewidth=0.8)
    for cycle in range(1, burst_post.CYCLES):
        axis.axvline((start + cycle * burst_post.PERIOD_S) * 1e6, color="grey", linewidth=0.5, linestyle=":")
    for at, label in ((found["loaded"], "cal_done"), (start, "burst start"), (stop, "burst end")):
        axis.axvline(at * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
        axis.annotate(label, (at * 1e6, SUPPLY * 1.02), fontsize=7, ha="center")
    axis.set_ylim(-0.1, SUPPLY * 1.15)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("bit_out (V)")
    axis.set_title(f"Slicer output, idle then a -42 dBm burst, schematic, tt (code {code})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "slicer_burst.png")
    return code, cal_time, found["idle"], found["counts"]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

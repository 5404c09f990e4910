"""Plot the datasheet's corner curves from a whole signoff run of the channel."""

# This script generated doc/plots/biquad_corners.png and doc/plots/calibration_codes.png from the
# centre and calib benches of the CI run that the datasheet names.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tools import measure

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/teatunewake/spec"
PLOTS = ROOT / "doc/plots"
CORNERS = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of a signoff run of teatunewake")
    parser.add_argument("--label", default="", help="the run's name, printed in the titles")
    args = parser.parse_args(argv)
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_responses(args.run, args.label)
    plot_codes(args.run, args.label)
    print(f"plots written to {PLOTS}")
    return 0


def plot_responses(run, label):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = measure.read_table(run / "centre" / corner / "centre_ac.dat", 2)
        centre = measure.centre_frequency(table[:, 0], table[:, 1])
        axis.semilogx(table[:, 0] / 1e3, 20 * np.log10(table[:, 1]), label=f"{corner}, f0 {centre / 1e3:.1f} kHz")
    axis.axvline(250, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("preamp input to biquad output (dB)")
    axis.set_title(f"Band-pass response at the calibrated code, schematic {label}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "biquad_corners.png")


def plot_codes(run, label):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, supply in CORNERS.items():
        table = measure.read_table(run / "calib" / corner / "calib.dat", 20)
        time, (reset, done, *bits, _current, _bit_out) = measure.wrdata_columns(table, 10)
        release = measure.first_crossing(time, reset, supply / 2)
        finish = measure.first_crossing(time, done, supply / 2, after=release)
        weights = 2 ** np.arange(6)
        code = sum(weight * (bit > supply / 2) for weight, bit in zip(weights, bits))
        window = (time >= release) & (time <= finish + 5e-6)
        final = measure.code_from_bits([bit[-1] for bit in bits], supply)
        axis.step((time[window] - release) * 1e6, code[window], where="post", label=f"{corner}, code {final}")
    axis.set_xlabel("time after reset release (us)")
    axis.set_ylabel("code")
    axis.set_title(f"Calibration search, whole channel, schematic {label}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "calibration_codes.png")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

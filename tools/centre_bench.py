"""Centre bench: calibrate the channel, then take the filter's response at the code it found.

d_cosim serves one analysis a run, so the response comes from a second run, of the whole
receiver, with the code loaded through code_in. The calibrating run holds only the tuning blocks,
which come first in the receiver. The DAC's output voltage must agree between the two runs,
which shows that both drew the same mismatch sample.
"""

import sys
from pathlib import Path

from tools import deck, measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 250e3
VTN_AGREEMENT_V = 1e-3


def response(folder, name):
    table = measure.read_table(Path(folder, name), 2)
    return table[:, 0], table[:, 1]


def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    header = deck.environment("SIGNOFF_HEADER")
    netlist = deck.environment("SIGNOFF_NETLIST")
    supply = float(deck.environment("SIGNOFF_VDD"))

    # CALIBRATION RUN
    text = deck.compose(ROOT / "benches/calibrate.sp", header, netlist)
    deck.run(text, folder, "centre_cal", minutes=20)
    time, (reset, done, *bits, vtn) = measure.wrdata_columns(measure.read_table(folder / "calibrate.dat", 18), 9)
    cal_time = measure.calibration_time(time, reset, done, supply)
    code = measure.code_from_bits([bit[-1] for bit in bits], supply)

    # MID-SCALE RESPONSE RUN
    # A second operating point in the same run, after alterparam and reset, failed at
    # slow_cold with every node at nan, so each code gets a run of its own.
    text = deck.compose(ROOT / "benches/centre_ac.sp", header, netlist, {"code_in": 32})
    deck.run(text, folder, "centre_uncal", minutes=10)
    Path(folder, "centre_op.dat").rename(folder / "centre_uncal_op.dat")
    Path(folder, "centre_ac.dat").rename(folder / "centre_uncal.dat")

    # RESPONSE RUN
    text = deck.compose(ROOT / "benches/centre_ac.sp", header, netlist, {"code_in": code})
    deck.run(text, folder, "centre_ac", minutes=10)
    loaded = measure.read_table(folder / "centre_op.dat", 14)[0, 1::2]
    if measure.code_from_bits(loaded[1:], supply) != code:
        raise deck.DeckError("the response run did not carry the calibrated code")
    if abs(loaded[0] - vtn[-1]) > VTN_AGREEMENT_V:
        raise deck.DeckError(f"vtn differs by {1e3 * abs(loaded[0] - vtn[-1]):.2f} mV between the two runs")

    frequency, magnitude = response(folder, "centre_ac.dat")
    centre = measure.centre_frequency(frequency, magnitude)
    frequency_mid, magnitude_mid = response(folder, "centre_uncal.dat")
    centre_mid = measure.centre_frequency(frequency_mid, magnitude_mid)

    print(f"code = {code}")
    print(f"cal_time_us = {cal_time * 1e6:.3f}")
    print(f"f0_khz = {centre / 1e3:.3f}")
    print(f"error_pct = {100 * abs(centre / TARGET_HZ - 1):.4f}")
    print(f"uncal_error_pct = {100 * abs(centre_mid / TARGET_HZ - 1):.4f}")
    print(f"rej_125k_db = {measure.rejection(frequency, magnitude, 125e3):.3f}")
    print(f"rej_500k_db = {measure.rejection(frequency, magnitude, 500e3):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

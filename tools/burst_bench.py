"""Burst bench: calibrate the channel, then detect a -42 dBm burst at the code it found.

The calibrating run holds the tuning blocks and the logic, and stops soon after cal_done. The
detection run loads that code through code_in into the whole channel, so it skips the search and
spends its time on the idle window and the burst.
"""

import sys
import time
from pathlib import Path

from tools import burst_post, deck, measure

ROOT = Path(__file__).resolve().parent.parent


def timed_run(text, folder, name, minutes):
    began = time.monotonic()
    deck.run(text, folder, name, minutes=minutes)
    print(f"{name} took {(time.monotonic() - began) / 60:.1f} min")


def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    header = deck.environment("SIGNOFF_HEADER")
    netlist = deck.environment("SIGNOFF_NETLIST")
    supply = float(deck.environment("SIGNOFF_VDD"))

    # CALIBRATION RUN
    timed_run(deck.compose(ROOT / "benches/calibrate.sp", header, netlist), folder, "burst_cal", 30)
    Path(folder, "calibrate.dat").rename(folder / "burst_cal.dat")
    _, code, _ = burst_post.calibration(folder, supply)

    # DETECTION RUN
    text = deck.compose(ROOT / "benches/burst_rf.sp", header, netlist, {"code_in": code})
    timed_run(text, folder, "burst_rf", 100)

    burst_post.report(folder, supply)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Master bench: the tuning master's lock against the slave biquad's ideal code at the corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from tools import deck, measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 250e3
TICK = 500e-9
PERIOD = 20 * TICK
RAMP = 10e-6
STEP_ZERO = 28e-6
EDGE = 1e-9
# Worst of eight delays from 0 to 3.5 us at tt: the release then falls about 0.2 us after a
# square edge, on a triangle's peak.
TONE_DELAY = 1.0e-6
MAX_STEP = 5e-9
# Ticks of a step, as in cal_logic: the detectors track from TICK_TRACK, share from TICK_SHARE
# and are compared at TICK_STROBE.
TICK_TRACK = 7
TICK_SHARE = 16
TICK_STROBE = 17
OFFSETS = (4, -4, 2, -2, 3, -1, 1, 0)


# SLAVE

def slave_centres(folder, header, netlist):
    text = deck.compose(ROOT / "benches/master_ac.sp", header, netlist)
    deck.run(text, folder, "master_ac", minutes=10)
    table = measure.read_table(folder / "master_ac.dat", 2)
    if len(table) % 64:
        raise measure.MeasurementError("master_ac.dat does not hold 64 equal sweeps")
    sweeps = table.reshape(64, -1, 2)
    return np.array([measure.centre_frequency(sweep[:, 0], sweep[:, 1]) for sweep in sweeps])


def centre_at(centres, code):
    """Slave centre at a fractional code, geometric between neighbouring codes."""
    low = int(min(max(math.floor(code), 0), 62))
    return centres[low] * (centres[low + 1] / centres[low]) ** (code - low)


def ideal_code(centres):
    above = np.nonzero(centres >= TARGET_HZ)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.MeasurementError("250 kHz lies outside the DAC's range at this corner")
    high = above[0]
    return high - 1 + math.log(TARGET_HZ / centres[high - 1]) / math.log(centres[high] / centres[high - 1])


# SEQUENCE

def pwl(name, node, changes, supply, high_at_start):
    """A logic output as a PWL source: changes are (time, level) pairs after the supply ramp."""
    points = [(0.0, 0.0), (RAMP, supply if high_at_start else 0.0)]
    level = high_at_start
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time, supply if level else 0.0), (time + EDGE, supply if new else 0.0)]
        level = new
    text = " ".join(f"{time:.9g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def sequence(codes, supply):
    """Sources for the logic's outputs, and the times that the bench reads."""
    starts = [STEP_ZERO + PERIOD * (index + 1) for index in range(len(codes))]
    done = starts[-1] + 19 * TICK
    reset = [(STEP_ZERO + TICK_TRACK * TICK, 0)]
    share = [(STEP_ZERO + TICK_SHARE * TICK, 1)]
    strobe = []
    for start in starts:
        reset += [(start, 1), (start + TICK_TRACK * TICK, 0)]
        share += [(start, 0), (start + TICK_SHARE * TICK, 1)]
        strobe += [(start + TICK_STROBE * TICK, 1), (start + (TICK_STROBE + 1) * TICK, 0)]
    reset.append((done, 1))
    share.append((done, 0))
    lines = [
        pwl("vreset", "resetdrive", reset, supply, True),
        pwl("vshare", "sharedrive", share, supply, False),
        pwl("vstrobe", "strobedrive", strobe, supply, False),
        pwl("vzero", "zerodrive", [(starts[0], 0)], supply, True),
        pwl("vstore", "storedrive", [(STEP_ZERO + TICK_SHARE * TICK, 1), (STEP_ZERO + 18 * TICK, 0)], supply, False),
        pwl("vpd", "pddrive", [(done, 1)], supply, False),
    ]
    for bit in range(6):
        changes = [(start, (code >> bit) & 1) for start, code in zip(starts, codes)]
        lines.append(pwl(f"vbit{bit}", f"drive{bit}", changes, supply, bit == 5))
    return "\n".join(lines), starts, done


def search_run(folder, header, netlist, supply, codes, tone_delay, max_step, name):
    body, starts, done = sequence(codes, supply)
    # The supply current still decays for about 10 us after pd rises, so standby is read later.
    stop = done + 20.5e-6
    text = deck.compose(ROOT / "benches/master_tran.sp", header, netlist, {"tone_delay": f"{tone_delay:.6g}"})
    text = text.replace("*SEQUENCE*", body)
    text, count = re.subn(r"(?m)^tran 1n \S+ 0 \S+$", f"tran 1n {stop:.6g} 0 {max_step:.6g}", text)
    if count != 1:
        raise deck.DeckError("master_tran.sp must hold exactly one tran line")
    text = text.replace("master_tran.dat", f"{name}.dat")
    deck.run(text, folder, name, minutes=30)
    time, (cmp, difference, replica, current) = measure.wrdata_columns(
        measure.read_table(folder / f"{name}.dat", 8), 4)
    steps = []
    for start, code in zip(starts, codes):
        track = (time >= start + TICK_TRACK * TICK) & (time <= start + TICK_SHARE * TICK)
        steps.append({
            "code": code,
            "decision": np.interp(start + 19 * TICK, time, cmp) > supply / 2,
            "input": np.interp(start + TICK_STROBE * TICK - 5e-9, time, difference),
            "replica": np.trapezoid(replica[track], time[track]) / (time[track][-1] - time[track][0]),
        })
    window = (time >= done + 15e-6) & (time <= done + 20e-6)
    standby = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    parked = np.interp(done + 20e-6, time, cmp)
    return steps, standby, parked


# LOCK

def crossing(steps):
    """The two tested codes that bracket the change of decision, or None."""
    tested = sorted({step["code"]: step for step in steps}.values(), key=lambda step: step["code"])
    for low, high in zip(tested, tested[1:]):
        if not low["decision"] and high["decision"]:
            return low, high
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tone-delay", type=float, default=TONE_DELAY)
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    options = parser.parse_args()

    folder = Path(deck.environment("SIGNOFF_DIR"))
    header = deck.environment("SIGNOFF_HEADER")
    netlist = deck.environment("SIGNOFF_NETLIST")
    supply = float(deck.environment("SIGNOFF_VDD"))

    centres = slave_centres(folder, header, netlist)
    ideal = ideal_code(centres)
    print(f"ideal_code = {ideal:.3f}")

    # SEARCH RUNS
    # Where every decision falls on one side the sequence moves by eight codes and runs again.
    centre = int(round(ideal))
    steps = []
    for attempt in range(3):
        codes = [min(max(centre + offset, 0), 63) for offset in OFFSETS]
        found, standby, parked = search_run(folder, header, netlist, supply, codes, options.tone_delay,
                                            options.max_step, f"master_tran{attempt}")
        steps += found
        for step in found:
            print(f"step code {step['code']}: cmp {int(step['decision'])}, input {1e3 * step['input']:.3f} mV")
        if crossing(steps):
            break
        centre += 8 if not any(step["decision"] for step in found) else -8
    bracket = crossing(steps)
    if bracket is None:
        raise measure.MeasurementError("the decisions do not change within the codes tested")
    low, high = bracket

    # The change lies where the comparator's input crosses zero between the two codes. The
    # search keeps the largest code whose decision is low, so half a code below the change is
    # the centre that it rounds to.
    slope = (high["input"] - low["input"]) / (high["code"] - low["code"])
    if slope > 0:
        change = low["code"] - low["input"] / slope
    else:
        change = 0.5 * (low["code"] + high["code"])
    lock = centre_at(centres, change - 0.5)
    agree = sum(step["decision"] == (step["input"] > 0) for step in steps)

    print(f"lock_code = {change - 0.5:.3f}")
    print(f"lock_error_pct = {100 * (lock / TARGET_HZ - 1):.4f}")
    print(f"decisions_agree = {agree}")
    print(f"decisions = {len(steps)}")
    print(f"replica_dc_mv = {1e3 * np.mean([step['replica'] for step in steps]):.3f}")
    print(f"replica_dc_worst_mv = {1e3 * max(abs(step['replica']) for step in steps):.3f}")
    print(f"slope_mv_per_code = {1e3 * slope:.4f}")
    print(f"master_pd_na = {1e9 * standby:.3f}")
    print(f"cmp_pd_v = {parked:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

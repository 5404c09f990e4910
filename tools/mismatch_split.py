"""Master bench with the kit's mismatch on one device group and mm_ok=0 on every other kit device."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from tools import deck, master_bench, measure

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"}
EVERY = "*"
REPLICA_OTA = "ota_replica"
REPLICA_CELLS = {f"xr{index}" for index in range(1, 6)}

# GROUPS
# Devices of cal_master in no group (limiter, logic levels, decode, local bias lines, reset
# level, comparator clock and output) form the group "other".
DETECTOR_PATH = {
    "xmcsp", "xmcsn", "xmczp", "xmczn", "xmcrp", "xmcrn",
    "xmsrnp", "xmsrpp", "xmsznp", "xmszpp", "xmsrnn", "xmsrpn", "xmsznn", "xmszpn",
    "xmssnp", "xmsspp", "xmsdnp", "xmsdpp", "xmssnn", "xmsspn", "xmsdnn", "xmsdpn",
    "xmshs", "xmshsp", "xmshr", "xmshrp",
    "xcstp", "xcstn", "xmstnp", "xmstpp", "xmstnn", "xmstpn", "xckp", "xckn",
}
GROUPS = {
    "detectors": {"peakdet": EVERY, "holdamp": EVERY, "strongarm": EVERY, "cal_master": DETECTOR_PATH},
    "replica": {REPLICA_OTA: EVERY, "cal_master": {"xcrp", "xcrn", "xrhp", "xrhn"}},
    "divider": {"cal_master": {"xrd1p", "xrd2p", "xrd3p", "xrd3n", "xrd2n", "xrd1n", "xctp", "xctn",
                               "xccsp", "xccsn", "xcczp", "xcczn", "xccrp", "xccrn"}},
    "slave": {"biquad": EVERY, "ota": EVERY, "dac": EVERY, "bias": EVERY},
}


def in_group(group, cell, instance):
    if group == "all":
        return True
    if group == "other":
        return cell == "cal_master" and not any(instance in members.get(cell, ())
                                                 for members in GROUPS.values())
    members = GROUPS[group].get(cell, ())
    return members == EVERY or instance in members


def device_of(line):
    """The subcircuit that an x line calls: its last word before the first parameter."""
    words = line.split(";")[0].split()
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            return words[index - 1]
    return words[-1]


def split(text, group):
    """The netlist with the replica's otas on their own copy of the cell and mm_ok=0 outside the group."""
    lines = text.splitlines()

    # REPLICA COPY OF THE OTA
    copies = []
    cell = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "ota"]:
            cell = []
        if cell is not None:
            cell.append(line)
            if words[:1] == [".ends"]:
                copies.append(cell)
                cell = None
    for copy in copies:
        copy[0] = copy[0].replace("ota", REPLICA_OTA, 1)
        copy[-1] = f".ends {REPLICA_OTA}"
        lines += [""] + copy

    # MISMATCH SWITCH
    result = []
    cell = None
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell and words and words[0][0] == "x":
            name = words[0]
            device = device_of(line.lower())
            if cell == "cal_master" and name in REPLICA_CELLS and device == "ota":
                line = re.sub(r"\bota\b", REPLICA_OTA, line, count=1)
            elif device in KIT_DEVICES and not in_group(group, cell, name):
                body, _, comment = line.partition(";")
                line = f"{body.rstrip()} mm_ok=0" + (f"  ;{comment}" if comment else "")
        result.append(line)
    return "\n".join(result) + "\n"


def cached_centres(path, slave_run, folder, header, netlist):
    """Slave centres from a file, or from the slave run once and then kept in the file."""
    if path.is_file():
        return np.loadtxt(path)
    centres = slave_run(folder, header, netlist)
    scratch = path.with_suffix(f".{os.getpid()}")
    np.savetxt(scratch, centres)
    scratch.replace(path)
    return centres


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("group", choices=[*GROUPS, "other", "all"])
    parser.add_argument("--centres", type=Path, help="slave centres kept across runs without slave mismatch")
    options, rest = parser.parse_known_args()
    if options.centres and options.group in ("slave", "all"):
        raise deck.DeckError("the slave centres change with every sample in this group")

    folder = Path(deck.environment("SIGNOFF_DIR"))
    source = Path(deck.environment("SIGNOFF_NETLIST"))
    target = folder / f"cells_{options.group}.spice"
    target.write_text(split(source.read_text(), options.group))
    os.environ["SIGNOFF_NETLIST"] = str(target)

    # The slave's biquad is inlined from the bench, so the composed deck is switched as well.
    compose = deck.compose
    deck.compose = lambda *args, **kwargs: split(compose(*args, **kwargs), options.group)
    if options.centres:
        slave_run = master_bench.slave_centres
        master_bench.slave_centres = lambda *args: cached_centres(options.centres, slave_run, *args)

    sys.argv = [sys.argv[0], *rest]
    return master_bench.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Run the self-checking cal_logic testbench on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
BENCH = ROOT / "tests/logic/tb_cal_logic.sv"
MISSES = ROOT / "tests/logic/listed_misses.txt"
VIEWS = {"rtl": ROOT / "rtl/cal_logic.sv", "gate": ROOT / "build/logic/cal_logic_syn.v"}


class BenchError(RuntimeError):
    pass


def listed_misses(path=MISSES):
    names = set()
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.add(line)
    return names


def parse(text):
    """Pass and fail lines, the reset count of unknown outputs, and the closing tally."""
    passes = re.findall(r"(?m)^PASS (\S+)", text)
    fails = re.findall(r"(?m)^FAIL ([^:\s]+)", text)
    unknown = re.findall(r"(?m)^unknown_outputs (\d+)$", text)
    tally = re.search(r"(?m)^(\d+) passed, (\d+) failed$", text)
    if not tally:
        raise BenchError("the bench printed no closing tally")
    if len(unknown) != 1:
        raise BenchError("the bench printed no single reset count of unknown outputs")
    if int(tally[1]) != len(passes) or int(tally[2]) != len(fails):
        raise BenchError("the closing tally disagrees with the PASS and FAIL lines")
    if not passes and not fails:
        raise BenchError("the bench ran no case")
    return passes, fails, int(unknown[0])


def run(view, build):
    build.mkdir(parents=True, exist_ok=True)
    source = VIEWS[view]
    if not source.is_file():
        raise BenchError(f"{source} is missing; run make first")
    image = build / f"tb_{view}.vvp"
    compile_command = ["iverilog", "-g2012", "-gno-specify", "-o", str(image), str(BENCH), str(source),
                       str(KIT_VERILOG / "sg13g2_udp.v"), str(KIT_VERILOG / "sg13g2_stdcell.v")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the {view} view:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on the {view} view:\n{result.stderr}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build/logic"))
    args = parser.parse_args(argv)
    misses = listed_misses()
    failures = 0
    unknown_outputs = 0
    listed = 0
    for view in VIEWS:
        passes, fails, unknown = run(view, Path(args.build))
        for name in fails:
            if name in misses:
                listed += 1
                print(f"listed miss ({view}): {name}")
            else:
                failures += 1
                print(f"failed ({view}): {name}")
        unknown_outputs += unknown
        print(f"{view}: {len(passes)} passed, {len(fails)} failed")
    print(f"listed_misses = {listed}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

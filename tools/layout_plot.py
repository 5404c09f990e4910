"""Draw the tuning master's layout as a small PNG for the datasheet."""

# This script generated doc/plots/cal_master_layout.png from build/layout/cal_master.gds.
# Run it with $PYTHON_EXE, whose Python has the klayout module.

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/cal_master.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/cal_master_layout.png")
    parser.add_argument("--width", type=int, default=420, help="image width in pixels")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"error: {args.gds} is missing; run make layout first", file=sys.stderr)
        return 1
    if not PROPERTIES.is_file():
        print(f"error: the kit's layer properties {PROPERTIES} are missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    print(f"{args.out}: {box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

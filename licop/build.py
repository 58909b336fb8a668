# ----------------------------------------------------------------------------
# build.py   GDS of every cell instance
# ----------------------------------------------------------------------------
"""Builds the GDS of every cell that licop signs off, sizes from cells/."""

import argparse
import sys
from pathlib import Path

from licop import draw, schematic
from licop.primitives import moscap as moscap_module


def build_moscap(layout, name):
    cap = schematic.load(name).device("XM1")
    canvas, _ = moscap_module.moscap(layout, name, cap.size("w"), cap.size("l"))
    return canvas


BUILDERS = {
    "prim_moscap": build_moscap,
}


def build(name, folder):
    layout = draw.new_layout()
    canvas = BUILDERS[name](layout, name)
    for layer in ("hvi", "nsdm", "psdm", "hvntm", "tap", "li", "met1", "poly", "diff"):
        canvas.merge_layer(layer)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write(canvas, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or sorted(BUILDERS)
    unknown = [name for name in names if name not in BUILDERS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")
    for name in names:
        print(build(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

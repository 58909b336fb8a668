# ----------------------------------------------------------------------------
# __main__.py   one primitive cell at a size of one's own
# ----------------------------------------------------------------------------
"""Writes DIR/NAME.gds, DIR/NAME.spice and DIR/NAME.toml for one primitive.

The netlist is measured from the drawn cell, so `signoff run NAME.toml
--only drc,lvs,pex` in DIR gives DRC, LVS and extraction of the cell with no
other file.
"""

import argparse
import re
import sys
from pathlib import Path

from licop import build, draw, netlist, sweep
from licop.draw import DrawError
from licop.primitives import kinds

HEADER = """\
# ----------------------------------------------------------------------------
# {name}.toml   sign-off of one {kind} cell
# ----------------------------------------------------------------------------
# Written by python -m licop.primitives with the cell's GDS and netlist. It
# holds no [[spec]] row, which signoff's spec check needs, so run it with
# --only drc,lvs,pex until benches and rows are added.
"""


def write(kind_name, size, name, out):
    """Draw one cell and write its GDS, netlist and configuration; returns their paths."""
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name or ""):
        raise DrawError(f"name = {name!r} must be a cell name of letters, digits and _")
    folder = Path(out)
    layout = draw.new_layout()
    canvas = kinds.draw(layout, name, kind_name, size)
    build.clean(canvas)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    draw.write(canvas, gds)
    spice = netlist.write(name, canvas, folder / f"{name}.spice")
    config = folder / f"{name}.toml"
    config.write_text(HEADER.format(name=name, kind=kind_name)
                      + sweep.config_text([name], "{cell}.gds", "{cell}.spice"))
    return gds, spice, config


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m licop.primitives",
                                     description="Draw one primitive cell at a given size.")
    parser.add_argument("kind", choices=sorted(kinds.KINDS))
    parser.add_argument("--w", type=float, required=True, help="width in um")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--nf", type=int, help="finger count (fingers_n, fingers_p)")
    parser.add_argument("--w2", type=float, help="second device's width (series_pair, sf_stack)")
    parser.add_argument("--l2", type=float, help="second device's length")
    parser.add_argument("--model", choices=sorted(kinds.MODELS), help="first device's model")
    parser.add_argument("--model2", choices=sorted(kinds.MODELS), help="second device's model")
    parser.add_argument("--name", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    given = {"w": args.w, "l": args.l, "nf": args.nf, "w2": args.w2, "l2": args.l2,
             "model": args.model, "model2": args.model2}
    wanted = kinds.kind(args.kind).params
    if "w2" in wanted:
        given["w2"] = args.w if args.w2 is None else args.w2
        given["l2"] = args.l if args.l2 is None else args.l2
    extra = [key for key, value in given.items() if value is not None and key not in wanted
             and not key.startswith("model")]
    if extra:
        parser.error(f"a {args.kind} takes no --{' --'.join(extra)}")
    size = {key: value for key, value in given.items() if value is not None}
    try:
        paths = write(args.kind, size, args.name, args.out)
    except (DrawError, netlist.NetlistError) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# rowdriver.py   16-row row-driver column, shared or split rails
# ----------------------------------------------------------------------------
"""The row-driver column: one row of drivers (cells/rowdrv_row.spice) at
every pixel row, fed by supply rails that run along the column as chains of
met1 strap segments, one segment per row.

The split variant gives the TG drivers (group A), the S2 drivers (group B)
and the other four (group C) VSS chains of their own. The shared variant
bridges the three chains at every row node and has one VSS port.
"""

import argparse
import sys
from pathlib import Path

from licop.blocks import pixel
from licop.primitives import strap

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ROOT / "cells"

ROWS = 16
LINES = ("RST", "TG", "PC", "S1", "S2", "SEL")
GROUPS = ("VSSA", "VSSB", "VSSC")

# rail, met1 strap width in um
RAILS = {
    "VDD":    2.0,
    "VBOOST": 2.0,
    "VPC":    2.0,
    "VRSTL":  2.0,
    "VSSA":   4.0,
    "VSSB":   4.0,
    "VSSC":   4.0,
}

# VSS chains joined at every row node
BRIDGED = {
    "shared": (("VSSA", "VSSB"), ("VSSB", "VSSC")),
    "split":  (),
}

VARIANTS = {"shared": "rowdrv16_shared", "split": "rowdrv16_split"}


def pitch():
    """Row pitch, the pixel's abutment step."""
    return pixel.step(min(pixel.box_limit()))


def segment_length():
    """Marked length of one strap segment, between the pads of two row nodes."""
    return round(pitch() - 2 * strap.PAD, 6)


# ============================================================================
# Nets
# ============================================================================

def merged(variant):
    """Rail of each VSS group once the variant's bridges are applied."""
    owner = {group: group for group in GROUPS}
    for first, second in BRIDGED[variant]:
        keep, drop = owner[first], owner[second]
        for group in GROUPS:
            if owner[group] == drop:
                owner[group] = keep
    return owner


def port_name(variant, rail):
    """Port of a rail; the shared variant's one VSS port is plain VSS."""
    owner = merged(variant)
    if rail in owner and len(set(owner.values())) == 1:
        return "VSS"
    return rail


def ports(variant):
    """Port list of a column, in the schematic's order."""
    inputs = [f"{line}IN_{row}" for row in range(ROWS) for line in LINES]
    outputs = [f"{line}_{row}" for row in range(ROWS) for line in LINES]
    rails = []
    for rail in RAILS:
        name = port_name(variant, merged(variant).get(rail, rail))
        if name not in rails:
            rails.append(name)
    return inputs + outputs + rails + ["VSUB"]


def node(variant, rail, row):
    """Chain node of a rail at the top pad of a row's segment; row -1 is the port."""
    base = port_name(variant, merged(variant).get(rail, rail))
    return base if row < 0 else f"{base}_{row}"


# ============================================================================
# Schematic
# ============================================================================

def schematic(variant):
    """Text of cells/rowdrv16_VARIANT.spice."""
    if variant not in VARIANTS:
        raise ValueError(f"no variant {variant!r}; the column is {' or '.join(VARIANTS)}")
    name = VARIANTS[variant]
    length = segment_length()
    names = ports(variant)
    lines = [
        "* " + "-" * 76,
        f"* {name}.spice   16-row row-driver column, {variant} VSS rails",
        "* " + "-" * 76,
        f"* Written by python -m licop.blocks.rowdriver --schematic from the rail",
        "* table of licop/blocks/rowdriver.py; the drivers are cells/rowdrv_row.spice.",
        f".subckt {name}",
    ]
    for start in range(0, len(names), 12):
        lines.append("+ " + " ".join(names[start:start + 12]))

    lines += ["", "* " + "=" * 76, "* Rows", "* " + "=" * 76]
    for row in range(ROWS):
        pins = [f"{line}IN_{row}" for line in LINES] + [f"{line}_{row}" for line in LINES]
        pins += [node(variant, rail, row) for rail in RAILS] + ["VSUB"]
        lines.append(f"XROW{row} " + " ".join(pins[:12]))
        lines.append("+ " + " ".join(pins[12:]) + " rowdrv_row")

    lines += ["", "* " + "=" * 76,
              f"* Rail straps, {length:g} um segments between row nodes",
              "* " + "=" * 76]
    for rail, width in RAILS.items():
        for row in range(ROWS):
            lines.append(f"R{rail}_{row:<2} {node(variant, rail, row - 1):<9} "
                         f"{node(variant, rail, row):<9} "
                         f"{strap.DEVICE} w={width:g} l={length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_schematics(folder=CELLS):
    for variant, name in VARIANTS.items():
        (Path(folder) / f"{name}.spice").write_text(schematic(variant))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m licop.blocks.rowdriver")
    parser.add_argument("--schematic", action="store_true",
                        help="write cells/rowdrv16_shared.spice and cells/rowdrv16_split.spice")
    parser.add_argument("--out", type=Path, default=CELLS)
    args = parser.parse_args(argv)
    if not args.schematic:
        parser.error("nothing to do; give --schematic")
    write_schematics(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

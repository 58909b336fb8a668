# ----------------------------------------------------------------------------
# plot_pump.py   floorplan of the charge pump from its GDS
# ----------------------------------------------------------------------------
"""Draws doc/pump_floorplan.png from build/gds/pump_boost.gds.

    python -m licop.build --out build/gds pump_boost
    python3 doc/plot_pump.py build/gds/pump_boost.gds

Each MIM unit cell is filled by the capacitor that its plates join, which
the script finds from the met4 plate over it. The script also prints the
area of each part, as given in doc/pump.rst.
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

from licop import tech

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import PathPatch, Rectangle  # noqa: E402
from matplotlib.path import Path as Outline  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "pump_floorplan.png"


COLOURS = ["#4c72b0", "#dd8452", "#8172b3", "#c44e52"]


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        raise SystemExit(f"the GDS has no {name} layer {tech.LAYERS[name]}")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(found, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in found.each()]


def shade(axes, found, dbu, colour):
    """Every polygon with its holes, so a ring stays a ring."""
    for polygon in found.each():
        vertices, codes = [], []
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for loop in loops:
            points = [(point.x * dbu, point.y * dbu) for point in loop]
            vertices += points + [points[0]]
            codes += [Outline.MOVETO] + [Outline.LINETO] * (len(points) - 1) + [Outline.CLOSEPOLY]
        axes.add_patch(PathPatch(Outline(vertices, codes), facecolor=colour, edgecolor="none",
                                 alpha=0.8))


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: plot_pump.py PUMP_GDS")
    layout = db.Layout()
    layout.read(argv[0])
    cell = layout.top_cell()
    dbu = layout.dbu
    capm = region(layout, cell, "capm")
    plates = region(layout, cell, "met4")
    if capm.is_empty():
        raise SystemExit(f"{argv[0]} holds no MIM cells")

    figure, axes = plt.subplots(figsize=(7, 9))

    # MIM cells, coloured by their top plate
    sizes, handles = [], []
    for index, plate in enumerate(plates.interacting(capm).each()):
        cells = capm.interacting(db.Region(plate))
        colour = COLOURS[index % len(COLOURS)]
        sizes.append(cells.count())
        handles.append(Rectangle((0, 0), 1, 1, facecolor=colour, label=f"MIM, {cells.count()} cells"))
        for box in boxes(cells, dbu):
            axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                     facecolor=colour, edgecolor="none"))

    # strip
    for name, colour in (("nwell", "#ffe08a"), ("met2", "#b0b0ff"), ("diff", "#2ca02c"),
                         ("tap", "#17becf"), ("poly", "#d62728")):
        shade(axes, region(layout, cell, name), dbu, colour)
        handles.append(Rectangle((0, 0), 1, 1, facecolor=colour, label=name))

    # areas: the MIM array's box, the ring's box around the strip, the ring
    ring = max(region(layout, cell, "tap").each(), key=lambda polygon: polygon.area())
    strip = ring.bbox().to_dtype(dbu)
    array = capm.bbox().to_dtype(dbu)
    outline = cell.dbbox()
    print(f"cell        {outline.width():8.2f} um x {outline.height():8.2f} um  "
          f"{outline.area():10.0f} um2")
    print(f"MIM array   {array.width():8.2f} um x {array.height():8.2f} um  {array.area():10.0f} um2"
          f"  (capm {capm.area() * dbu * dbu:.0f} um2)")
    print(f"strip       {strip.width():8.2f} um x {strip.height():8.2f} um  {strip.area():10.0f} um2"
          f"  (ring {ring.area() * dbu * dbu:.0f} um2)")

    axes.set_xlim(outline.left - 5, outline.right + 5)
    axes.set_ylim(outline.bottom - 5, outline.top + 5)
    axes.set_aspect("equal")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"pump_boost, {outline.width():.0f} um by {outline.height():.0f} um, "
                   f"MIM cells {' + '.join(str(size) for size in sorted(sizes))}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=120)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main(sys.argv[1:])

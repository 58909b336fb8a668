# ----------------------------------------------------------------------------
# draw.py   klayout.db drawing helpers
# ----------------------------------------------------------------------------
"""Rectangles on the manufacturing grid, cut arrays, labels and pins."""

import math

import klayout.db as db

from licop import tech

DBU = 0.001
STEPS = round(tech.GRID / DBU)


class DrawError(ValueError):
    """Input that cannot be drawn legally."""


# ============================================================================
# Grid
# ============================================================================

def on_grid(value, name="value"):
    """Return value in database units, failing when it is off the grid."""
    units = value / DBU
    whole = round(units)
    if abs(units - whole) > 1e-6 or whole % STEPS:
        raise DrawError(f"{name} = {value} um is off the {tech.GRID} um grid")
    return whole


def snap(value):
    """Nearest grid point."""
    return round(round(value / tech.GRID) * tech.GRID, 6)


def snap_up(value):
    """Grid point at or above value."""
    return round(math.ceil(value / tech.GRID - 1e-9) * tech.GRID, 6)


def snap_down(value):
    """Grid point at or below value."""
    return round(math.floor(value / tech.GRID + 1e-9) * tech.GRID, 6)


def check_min(value, limit, name, rule_name):
    """Fail when a drawn size is below its rule."""
    if value < limit - 1e-9:
        raise DrawError(f"{name} = {value} um is below {limit} um ({rule_name})")


# ============================================================================
# Cells
# ============================================================================

class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    @property
    def name(self):
        return self.cell.name

    def layer(self, name):
        if name not in self._layers:
            number, datatype = tech.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle, corners snapped to the grid."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise DrawError(f"empty {layer} rectangle at ({x1}, {y1}) to ({x2}, {y2})")
        shape = db.Box(on_grid(left), on_grid(bottom), on_grid(right), on_grid(top))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return (left, bottom, right, top)

    def cuts(self, cut, x1, y1, x2, y2, size, space):
        """Fill a window with a centred array of square cuts; return the count."""
        columns = int((x2 - x1 + space + 1e-9) // (size + space))
        rows = int((y2 - y1 + space + 1e-9) // (size + space))
        if columns < 1 or rows < 1:
            raise DrawError(f"a {size} um {cut} does not fit in "
                            f"{x2 - x1:.3f} um by {y2 - y1:.3f} um")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap_down((x1 + x2 - width) / 2)
        bottom = snap_down((y1 + y2 - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(
            db.Text(text, db.Trans(on_grid(snap(x)), on_grid(snap(y)))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Label a net on metal, with its pin shape, at the centre of a box."""
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.label(f"{metal}_label", text, (x1 + x2) / 2, (y1 + y2) / 2)

    def place(self, other, x=0.0, y=0.0, mirror_x=False, rotation=0):
        """Place another canvas's cell; mirror_x flips about the x axis."""
        trans = db.Trans(rotation // 90, mirror_x, on_grid(snap(x)), on_grid(snap(y)))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    def bbox(self, layer=None):
        """Bounding box in um, of one layer or of everything."""
        if layer is None:
            box = self.cell.bbox()
        else:
            box = self.cell.bbox(self.layer(layer))
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def merge_layer(self, layer):
        """Replace a layer's shapes in this cell by their merged outline."""
        index = self.layer(layer)
        merged = db.Region(self.cell.shapes(index)).merged()
        self.cell.shapes(index).clear()
        self.cell.shapes(index).insert(merged)


    def close_gaps(self, layer, gap):
        """Merge a layer and fill every notch or space narrower than gap."""
        index = self.layer(layer)
        half = on_grid(snap_up(gap / 2), "gap")
        region = db.Region(self.cell.shapes(index)).merged()
        closed = region.sized(half).sized(-half)
        self.cell.shapes(index).clear()
        self.cell.shapes(index).insert(closed.merged())


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write(canvas, path):
    """Write a canvas and its subcells as GDS, with it as the only top cell."""
    layout = canvas.layout
    for cell in list(layout.top_cells()):
        if cell.cell_index() != canvas.cell.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    layout.write(str(path))


# ============================================================================
# Stacks
# ============================================================================

def li_to_met1(canvas, x1, y1, x2, y2):
    """Contact a li box to met1 with mcons inside it; return the met1 box."""
    size = tech.rule("mcon.size")
    canvas.cuts("mcon", x1, y1, x2, y2, size, tech.rule("mcon.space"))
    side = tech.rule("met1.mcon_enclosure")
    end = tech.rule("met1.mcon_enclosure_end")
    if x2 - x1 >= y2 - y1:
        return canvas.box("met1", x1 - end, y1 - side, x2 + end, y2 + side)
    return canvas.box("met1", x1 - side, y1 - end, x2 + side, y2 + end)


def li_pin(canvas, net, box):
    """Bring a li box up to met1 and label it as a port."""
    met1 = li_to_met1(canvas, *box)
    canvas.pin("met1", net, *met1)
    return met1

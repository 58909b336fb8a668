# ----------------------------------------------------------------------------
# draw.py   klayout.db drawing helpers
# ----------------------------------------------------------------------------
"""Rectangles on the manufacturing grid, cut arrays, labels and pins."""

import math

import klayout.db as db

from licop import tech

DBU = 0.001
STEPS = round(tech.GRID / DBU)

# below this, a length in um is taken for one given in metres
METRES = 1e-4


class DrawError(ValueError):
    """Input that cannot be drawn legally."""


# ============================================================================
# Grid
# ============================================================================

def on_grid(value, name="value"):
    """Return value in database units, failing when it is off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DrawError(f"{name} = {value!r} must be a number in um, not {type(value).__name__}")
    if not math.isfinite(value):
        raise DrawError(f"{name} = {value} um is not a finite length")
    if 0 < abs(value) < METRES:
        raise DrawError(f"{name} = {value:g} um looks like a length in metres; licop takes "
                        f"um (w=3, not w=3u)")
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
    """One cell of a layout, drawn in um.

    A canvas may be a frame of another (see at()): it draws into the same
    cell, with its own origin and mirroring, and returns boxes in its own
    coordinates.
    """

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}
        self.parent = None
        self.origin = (0.0, 0.0)
        self.flip_x = False
        self.flip_y = False

    @property
    def name(self):
        return self.cell.name

    def layer(self, name):
        if name not in self._layers:
            number, datatype = tech.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    # ------------------------------------------------------------------------
    # Frames
    # ------------------------------------------------------------------------

    def at(self, x=0.0, y=0.0, flip_x=False, flip_y=False):
        """A frame of this canvas with its origin at (x, y).

        flip_x mirrors the frame left to right about its origin, flip_y
        top to bottom.
        """
        on_grid(x, "x")
        on_grid(y, "y")
        frame = Canvas.__new__(Canvas)
        frame.layout = self.layout
        frame.cell = self.cell
        frame._layers = self._layers
        frame.parent = self
        frame.origin = (x, y)
        frame.flip_x = bool(flip_x)
        frame.flip_y = bool(flip_y)
        return frame

    def point_out(self, x, y):
        """A point of this frame in its parent's coordinates."""
        sx = -1 if self.flip_x else 1
        sy = -1 if self.flip_y else 1
        return (round(self.origin[0] + sx * x, 6), round(self.origin[1] + sy * y, 6))

    def box_out(self, box):
        """A box of this frame in its parent's coordinates."""
        x1, y1 = self.point_out(box[0], box[1])
        x2, y2 = self.point_out(box[2], box[3])
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def _to_cell(self, x, y):
        frame = self
        while frame.parent is not None:
            x, y = frame.point_out(x, y)
            frame = frame.parent
        return x, y

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle, corners snapped to the grid; return it in this frame."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise DrawError(f"empty {layer} rectangle at ({x1}, {y1}) to ({x2}, {y2})")
        cx1, cy1 = self._to_cell(left, bottom)
        cx2, cy2 = self._to_cell(right, top)
        shape = db.Box(on_grid(min(cx1, cx2)), on_grid(min(cy1, cy2)),
                       on_grid(max(cx1, cx2)), on_grid(max(cy1, cy2)))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return (left, bottom, right, top)

    def box_in(self, x1, y1, x2, y2):
        """A box snapped to the grid, in this frame, without drawing it."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        return (left, bottom, right, top)

    def cuts(self, cut, x1, y1, x2, y2, size, space):
        """Fill a window with a centred array of square cuts; return the count."""
        left, bottom, columns, rows = cut_array(cut, x1, y1, x2, y2, size, space)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, x, y):
        cx, cy = self._to_cell(snap(x), snap(y))
        self.cell.shapes(self.layer(layer)).insert(
            db.Text(text, db.Trans(on_grid(cx), on_grid(cy))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Label a net on metal, with its pin shape, at the centre of a box."""
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.label(f"{metal}_label", text, (x1 + x2) / 2, (y1 + y2) / 2)

    def place(self, other, x=0.0, y=0.0, mirror_x=False, rotation=0):
        """Place another canvas's cell; mirror_x flips about the x axis."""
        if self.parent is not None:
            raise DrawError("instances are placed on a cell's own canvas, not on a frame")
        trans = db.Trans(rotation // 90, mirror_x, on_grid(snap(x)), on_grid(snap(y)))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    # ------------------------------------------------------------------------
    # Whole cell
    # ------------------------------------------------------------------------

    def bbox(self, layer=None):
        """Bounding box in um of the cell, of one layer or of everything."""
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

    def close_gaps(self, layer, gap, keep_out=None):
        """Fill every notch or space of a layer narrower than gap.

        The layer is read through the whole hierarchy, so primitives placed as
        instances are closed up with those drawn into this cell. The fill goes
        into this cell and never covers keep_out.
        """
        index = self.layer(layer)
        # a space of exactly gap is legal and stays open; closing it could
        # leave a sliver where the two edges face each other only in part
        half = math.ceil(round((gap - tech.GRID) / 2 / DBU, 6))
        drawn = self.region(layer).merged()
        fill = drawn.sized(half).sized(-half) - drawn
        if keep_out is not None:
            fill -= keep_out
        self.cell.shapes(index).insert(fill.merged())
        self.merge_layer(layer)


def cut_array(cut, x1, y1, x2, y2, size, space):
    """Lower-left corner, columns and rows of the centred cut array of a window."""
    columns = int((x2 - x1 + space + 1e-9) // (size + space))
    rows = int((y2 - y1 + space + 1e-9) // (size + space))
    if columns < 1 or rows < 1:
        raise DrawError(f"a {size} um {cut} does not fit in "
                        f"{x2 - x1:.3f} um by {y2 - y1:.3f} um")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    return snap_down((x1 + x2 - width) / 2), snap_down((y1 + y2 - height) / 2), columns, rows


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

def li_to_met1(canvas, x1, y1, x2, y2, avoid=None):
    """Contact a li box to met1 with mcons inside it; return the met1 box.

    The met1 encloses the mcons, not the li, so it stays clear of the li of
    a neighbouring gate bar. A pad that must grow to its minimum area grows
    away from the box avoid, where one is given.
    """
    size = tech.rule("mcon.size")
    space = tech.rule("mcon.space")
    canvas.cuts("mcon", x1, y1, x2, y2, size, space)
    left, bottom, columns, rows = cut_array("mcon", x1, y1, x2, y2, size, space)
    right = left + columns * size + (columns - 1) * space
    top = bottom + rows * size + (rows - 1) * space
    side = tech.rule("met1.mcon_enclosure")
    end = tech.rule("met1.mcon_enclosure_end")
    along_x = x2 - x1 >= y2 - y1
    if along_x:
        box = [left - end, bottom - side, right + end, top + side]
    else:
        box = [left - side, bottom - end, right + side, top + end]

    # a short pad grows along the li to the minimum area
    width, height = box[2] - box[0], box[3] - box[1]
    short = tech.rule("met1.min_area") - width * height
    if short > 1e-9:
        grow = snap_up(short / (height if along_x else width) / 2)
        axis = 0 if along_x else 1
        if avoid is None:
            box[axis] -= grow
            box[axis + 2] += grow
        elif avoid[axis] + avoid[axis + 2] > box[axis] + box[axis + 2]:
            box[axis] -= 2 * grow
        else:
            box[axis + 2] += 2 * grow
    return canvas.box("met1", *box)


def li_pin(canvas, net, box, avoid=None):
    """Bring a li box up to met1 and label it as a port."""
    met1 = li_to_met1(canvas, *box, avoid=avoid)
    canvas.pin("met1", net, *met1)
    return met1


# cut, metal: enclosure on two opposite sides, and on the other two
ENCLOSURES = {
    ("mcon", "met1"): ("met1.mcon_enclosure", "met1.mcon_enclosure_end"),
    ("via", "met1"):  ("met1.via_enclosure", "met1.via_enclosure_end"),
    ("via", "met2"):  ("met2.via_enclosure", "met2.via_enclosure_end"),
}
MIN_AREA = {"met1": "met1.min_area", "met2": "met2.min_area"}


def _pad(canvas, metal, cut_box, side, end, along_x):
    x1, y1, x2, y2 = cut_box
    box = ([x1 - end, y1 - side, x2 + end, y2 + side] if along_x
           else [x1 - side, y1 - end, x2 + side, y2 + end])
    short = tech.rule(MIN_AREA[metal]) - (box[2] - box[0]) * (box[3] - box[1])
    if short > 1e-9:
        axis = 0 if along_x else 1
        grow = snap_up(short / (box[3 - axis] - box[1 - axis]) / 2)
        box[axis] -= grow
        box[axis + 2] += grow
    return canvas.box(metal, *box)


def stack(canvas, x, y, lower, upper, along="x", top_along=None):
    """One cut per level from lower up to upper, centred on (x, y).

    Each metal pad takes its end enclosure along the axis given (the pad on
    upper along top_along where given) and grows to its minimum area.
    Returns the pad on upper.
    """
    levels = tech.METALS[tech.METALS.index(lower):tech.METALS.index(upper) + 1]
    if len(levels) < 2:
        raise DrawError(f"no cut between {lower} and {upper}")
    pad = None
    for below, above in zip(levels, levels[1:]):
        cut = tech.CUTS[below]
        half = tech.rule(f"{cut}.size") / 2
        cut_box = canvas.box(cut, x - half, y - half, x + half, y + half)
        if below != "li":
            side, end = ENCLOSURES[(cut, below)]
            _pad(canvas, below, cut_box, tech.rule(side), tech.rule(end), along == "x")
        side, end = ENCLOSURES[(cut, above)]
        axis = top_along if above == upper and top_along else along
        pad = _pad(canvas, above, cut_box, tech.rule(side), tech.rule(end), axis == "x")
    return pad


def wire(canvas, layer, points, width):
    """A Manhattan wire through points, width wide, its ends half a width past
    the first and last point; returns the boxes."""
    if len(points) < 2:
        raise DrawError("a wire needs at least two points")
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise DrawError(f"wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        boxes.append(canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                                max(x1, x2) + half, max(y1, y2) + half))
    return boxes

# ----------------------------------------------------------------------------
# photodiode.py   n+ to p-well photodiode under thick oxide
# ----------------------------------------------------------------------------
"""An n+ island in the substrate under the thick-oxide marker and the diode
marker, which Magic extracts as sky130_fd_pr__diode_pw2nd_11v0.

The island is contacted by one licon in a corner, so that li covers as
little of it as possible. Without the diode marker the island extracts as
nothing, and the transistor next to it accepts only its own diffusion as a
terminal, so the island is joined to it on li.
"""

from licop import netlist, tech
from licop.draw import Canvas, DrawError, check_min, li_pin, on_grid
from licop.primitives import guard_ring
from licop.primitives.part import Part

DEVICE = "sky130_fd_pr__diode_pw2nd_11v0"


def draw(canvas, width, height, net="PD", x=0.0, y=0.0, flip_x=False, flip_y=False,
         contact=None, notch=None, name="XD1"):
    """A width by height island with its lower-left corner at (x, y); the port is on li.

    contact is the distance of the licon's left edge from the island's left
    edge, along the bottom edge; by default the licon sits in the corner.
    notch is the (width, height) of a corner cut from the island's lower
    right, which leaves it L-shaped.
    """
    on_grid(width, "width")
    on_grid(height, "height")
    for value, side in ((width, "width"), (height, "height")):
        check_min(value, tech.rule("diode.width"), side, "hvntm.1 less hvntm.3 on each side")
    frame = canvas.at(x, y, flip_x, flip_y)

    pieces = [(0, 0, width, height)]
    if notch is not None:
        cut_width, cut_height = (round(value, 6) for value in notch)
        on_grid(cut_width, "notch width")
        on_grid(cut_height, "notch height")
        minimum = tech.rule("diode.width")
        if (cut_width <= 0 or cut_height <= 0 or width - cut_width < minimum - 1e-9
                or height - cut_height < minimum - 1e-9):
            raise DrawError(f"a {cut_width} um by {cut_height} um notch leaves no "
                            f"{minimum} um of the {width} um by {height} um island")
        pieces = [(0, 0, round(width - cut_width, 6), height),
                  (round(width - cut_width, 6), cut_height, width, height)]

    sdm = tech.rule("sdm.diff_enclosure")
    hvi = tech.rule("hvi.diff_enclosure")
    tip = tech.rule("hvntm.diff_enclosure")
    islands = []
    for x1, y1, x2, y2 in pieces:
        islands.append(frame.box("diff", x1, y1, x2, y2))
        frame.box("nsdm", x1 - sdm, y1 - sdm, x2 + sdm, y2 + sdm)
        frame.box("hvi", x1 - hvi, y1 - hvi, x2 + hvi, y2 + hvi)
        frame.box("hvntm", x1 - tip, y1 - tip, x2 + tip, y2 + tip)
        frame.box("diode", x1, y1, x2, y2)

    # one contact on the bottom edge
    size = tech.rule("licon.size")
    side = tech.rule("licon.diff_enclosure_end")
    end = tech.rule("li.licon_enclosure_end")
    bottom_width = pieces[0][2]
    if bottom_width < size + 2 * side - 1e-9 or height < size + 2 * side + end - 1e-9:
        raise DrawError(f"a {width} um by {height} um island cannot hold its contact")
    left = side if contact is None else contact
    on_grid(left, "contact")
    if left < side - 1e-9 or left + size + side > bottom_width + 1e-9:
        raise DrawError(f"a contact {left} um from the edge is off the {bottom_width} um "
                        "bottom edge of the island")
    frame.box("licon", left, side + end, left + size, side + end + size)
    pad = frame.box("li", left, side, left + size, side + 2 * end + size)

    part = Part(diffs=[("diode", box) for box in islands], extent=pad)
    part.add_port(net, "li", pad)
    part.add_device(name, DEVICE, (None, net), islands[0])
    return part.exported(frame)


def size(width, height, notch=None):
    """Area in um2 and perimeter in um of an island, with its notch."""
    cut = notch[0] * notch[1] if notch else 0.0
    return round(width * height - cut, 6), round(2 * (width + height), 6)


def cell(layout, name, width, height, nets=("PD", "VSS")):
    """The photodiode inside its anode's p+ ring."""
    if len(nets) != 2:
        raise DrawError(f"a photodiode needs two nets (cathode, anode), got {nets!r}")
    cathode, anode = nets
    canvas = Canvas(layout, name)
    part = draw(canvas, width, height, cathode)
    canvas.circuit = netlist.Circuit([cathode, anode], part.devices, substrate=anode)
    pin = li_pin(canvas, cathode, part.port(cathode))
    guard_ring.enclose(canvas, [part], net=anode, metal=[pin])
    return canvas

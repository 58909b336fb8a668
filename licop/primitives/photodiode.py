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

from licop import tech
from licop.draw import Canvas, DrawError, check_min, li_pin, on_grid
from licop.primitives import guard_ring
from licop.primitives.part import Part

DEVICE = "sky130_fd_pr__diode_pw2nd_11v0"


def draw(canvas, width, height, net="PD", x=0.0, y=0.0, flip_x=False, flip_y=False,
         contact=None):
    """A width by height island with its lower-left corner at (x, y); the port is on li.

    contact is the distance of the licon's left edge from the island's left
    edge, along the bottom edge; by default the licon sits in the corner.
    """
    on_grid(width, "width")
    on_grid(height, "height")
    for value, name in ((width, "width"), (height, "height")):
        check_min(value, tech.rule("diff.width"), name, "hvdifftap.14")
    frame = canvas.at(x, y, flip_x, flip_y)

    island = frame.box("diff", 0, 0, width, height)
    sdm = tech.rule("sdm.diff_enclosure")
    frame.box("nsdm", -sdm, -sdm, width + sdm, height + sdm)
    hvi = tech.rule("hvi.diff_enclosure")
    frame.box("hvi", -hvi, -hvi, width + hvi, height + hvi)
    tip = tech.rule("hvntm.diff_enclosure")
    frame.box("hvntm", -tip, -tip, width + tip, height + tip)
    frame.box("diode", 0, 0, width, height)

    # one contact on the bottom edge
    size = tech.rule("licon.size")
    side = tech.rule("licon.diff_enclosure_end")
    end = tech.rule("li.licon_enclosure_end")
    if width < size + 2 * side - 1e-9 or height < size + 2 * side + end - 1e-9:
        raise DrawError(f"a {width} um by {height} um island cannot hold its contact")
    left = side if contact is None else contact
    on_grid(left, "contact")
    if left < side - 1e-9 or left + size + side > width + 1e-9:
        raise DrawError(f"a contact {left} um from the edge is off the {width} um island")
    frame.box("licon", left, side + end, left + size, side + end + size)
    pad = frame.box("li", left, side, left + size, side + 2 * end + size)

    part = Part(diffs=[("diode", island)], extent=pad)
    part.add_port(net, "li", pad)
    return part.exported(frame)


def cell(layout, name, width, height, nets=("PD", "VSS")):
    """The photodiode inside its anode's p+ ring."""
    if len(nets) != 2:
        raise DrawError(f"a photodiode needs two nets (cathode, anode), got {nets!r}")
    cathode, anode = nets
    canvas = Canvas(layout, name)
    part = draw(canvas, width, height, cathode)
    pin = li_pin(canvas, cathode, part.port(cathode))
    guard_ring.enclose(canvas, [part], net=anode, metal=[pin])
    return canvas

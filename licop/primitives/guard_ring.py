# ----------------------------------------------------------------------------
# guard_ring.py   p+ substrate guard ring
# ----------------------------------------------------------------------------
"""A p+ tap ring on li and met1, the substrate tie of an NMOS cell."""

from dataclasses import dataclass

from licop import tech
from licop.draw import Canvas, DrawError, li_pin, snap_down, snap_up
from licop.primitives import mos

# tap ring width: licon centred, tap.licon enclosure 0.06 across the ring
WIDTH = 0.29
# ndiff to ring: ndiff.ptap_space with the HV tip implant's spacing
DIFF_CLEARANCE = 0.40
# poly, npc and li to ring
CLEARANCE = 0.30


@dataclass
class Ring:
    outer: tuple
    inner: tuple
    met1: list
    li: list


def around(diff_boxes, extent):
    """Inner edge of a ring that clears every diffusion and the drawn extent."""
    if not diff_boxes:
        raise DrawError("a guard ring needs at least one diffusion to enclose")
    x1 = min(min(box[0] for box in diff_boxes) - DIFF_CLEARANCE, extent[0] - CLEARANCE)
    y1 = min(min(box[1] for box in diff_boxes) - DIFF_CLEARANCE, extent[1] - CLEARANCE)
    x2 = max(max(box[2] for box in diff_boxes) + DIFF_CLEARANCE, extent[2] + CLEARANCE)
    y2 = max(max(box[3] for box in diff_boxes) + DIFF_CLEARANCE, extent[3] + CLEARANCE)
    return (snap_down(x1), snap_down(y1), snap_up(x2), snap_up(y2))


def _band(canvas, layer, centre, half):
    """Four sides of a band of width 2 * half about a centre line: bottom, top, left, right."""
    x1, y1, x2, y2 = centre
    return [
        canvas.box(layer, x1 - half, y1 - half, x2 + half, y1 + half),
        canvas.box(layer, x1 - half, y2 - half, x2 + half, y2 + half),
        canvas.box(layer, x1 - half, y1 - half, x1 + half, y2 + half),
        canvas.box(layer, x2 - half, y1 - half, x2 + half, y2 + half),
    ]


def draw(canvas, inner, net=None, kind="p"):
    """Draw a ring whose inner edge is the box inner; label it net on met1.

    A p ring is a substrate tie; an n ring is the n+ tie of an n-well that
    covers the ring and everything inside it.
    """
    if kind not in ("p", "n"):
        raise DrawError(f"ring kind = {kind!r} must be 'p' or 'n'")
    x1, y1, x2, y2 = inner
    if x2 - x1 < 1.0 - 1e-9 or y2 - y1 < 1.0 - 1e-9:
        raise DrawError(f"a guard ring needs at least 1 um inside, got "
                        f"{x2 - x1:.3f} um by {y2 - y1:.3f} um")
    w = WIDTH
    outer = (x1 - w, y1 - w, x2 + w, y2 + w)
    sides = [
        (x1 - w, y1 - w, x2 + w, y1),     # bottom
        (x1 - w, y2, x2 + w, y2 + w),     # top
        (x1 - w, y1, x1, y2),             # left
        (x2, y1, x2 + w, y2),             # right
    ]
    for side in sides:
        canvas.box("tap", *side)

    # licons along each side, corners left to the horizontal sides
    size = tech.rule("licon.size")
    space = tech.rule("licon.space")
    end = tech.rule("licon.tap_enclosure")
    half = size / 2
    cx1, cx2 = x1 - w / 2, x2 + w / 2
    cy1, cy2 = y1 - w / 2, y2 + w / 2
    li_end = tech.rule("li.licon_enclosure_end")
    for cy in (cy1, cy2):
        canvas.cuts("licon", cx1 - half + li_end, cy - half, cx2 + half - li_end, cy + half,
                    size, space)
    for cx in (cx1, cx2):
        canvas.cuts("licon", cx - half, y1 + end, cx + half, y2 - end, size, space)

    # li and met1 rings, mcons clear of the corners
    centre = (cx1, cy1, cx2, cy2)
    li = _band(canvas, "li", centre, half)
    msize = tech.rule("mcon.size")
    mspace = tech.rule("mcon.space")
    m1_end = tech.rule("met1.mcon_enclosure_end") - tech.rule("met1.mcon_enclosure")
    for cy in (cy1, cy2):
        canvas.cuts("mcon", cx1 - half + m1_end, cy - half, cx2 + half - m1_end, cy + half,
                    msize, mspace)
    for cx in (cx1, cx2):
        canvas.cuts("mcon", cx - half, cy1 + half + mspace, cx + half, cy2 - half - mspace,
                    msize, mspace)
    met1 = _band(canvas, "met1", centre, half + tech.rule("met1.mcon_enclosure"))

    # implant and marker
    sdm = tech.rule("sdm.diff_enclosure")
    ox1, oy1, ox2, oy2 = outer
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, ox1 - sdm, oy1 - sdm, ox2 + sdm, y1 + sdm)
    canvas.box(implant, ox1 - sdm, y2 - sdm, ox2 + sdm, oy2 + sdm)
    canvas.box(implant, ox1 - sdm, y1 + sdm, x1 + sdm, y2 - sdm)
    canvas.box(implant, x2 - sdm, y1 + sdm, ox2 + sdm, y2 - sdm)
    if kind == "n":
        well = tech.rule("nwell.ntap_enclosure")
        canvas.box("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)
    hvi = tech.rule("hvi.diff_enclosure")
    if kind == "n":
        hvi = max(hvi, tech.rule("nwell.ntap_enclosure"))
    canvas.box("hvi", outer[0] - hvi, outer[1] - hvi, outer[2] + hvi, outer[3] + hvi)
    if net:
        m = met1[0]
        canvas.pin("met1", net, m[0], m[1], m[2], m[3])
    return Ring(outer, inner, met1, li)


def connect_down(canvas, ring, strip):
    """Run a li strip straight down onto the ring's bottom side."""
    canvas.box("li", strip[0], ring.li[0][1], strip[2], strip[3])


def connect_up(canvas, ring, strip):
    """Run a li strip straight up onto the ring's top side."""
    canvas.box("li", strip[0], strip[1], strip[2], ring.li[1][3])



def guarded_nmos(layout, name, device, w, l, nets=("D", "G", "S"), body="VSS"):
    """One NMOS inside a p+ ring that is the cell's only substrate tie."""
    mos.require_type(device, "n", "guarded_nmos")
    if len(nets) != 3:
        raise DrawError(f"guarded_nmos needs three nets (D G S), got {nets!r}")
    canvas = Canvas(layout, name)
    transistor = mos.draw(canvas, device, w, l)
    ring = draw(canvas, around([transistor.diff], transistor.extent))
    drain, gate, source = nets
    li_pin(canvas, drain, transistor.strips[0])
    li_pin(canvas, source, transistor.strips[1])
    li_pin(canvas, gate, transistor.bar_li)
    canvas.pin("met1", body, *ring.met1[0])
    return canvas

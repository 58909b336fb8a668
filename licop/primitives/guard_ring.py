# ----------------------------------------------------------------------------
# guard_ring.py   substrate and well guard rings
# ----------------------------------------------------------------------------
"""A p+ tap ring around any set of parts, or the n+ tie ring of an n-well.

Each side carries its tap alone, or with licons and li, or up to met1, so a
block can run li or met1 across a side that has none. A ring may be drawn
with its centre line on a block's abutment line, so that abutted blocks
share it.
"""

from dataclasses import dataclass

from licop import netlist, tech
from licop.draw import Canvas, DrawError, li_pin, snap_down, snap_up
from licop.primitives import mos
from licop.primitives.part import Part

SIDES = ("bottom", "top", "left", "right")
LEVELS = ("tap", "li", "met1")

WIDTH = tech.rule("ring.width")


def diode_space():
    """Ring to an n+ island, so the islands of blocks that share the ring
    keep hvdifftap.25 across it."""
    return snap_up((tech.rule("ndiff.across_ptap_space") - WIDTH) / 2)


@dataclass
class Ring:
    outer: tuple
    inner: tuple
    centre: tuple
    li: dict      # side: li band, or None
    met1: dict    # side: met1 band, or None

    def band(self, layer, side):
        bands = self.li if layer == "li" else self.met1
        if bands.get(side) is None:
            raise DrawError(f"the ring's {side} side carries no {layer}")
        return bands[side]


# ============================================================================
# Placement
# ============================================================================

def met1_space():
    """Ring's inner edge to a met1 shape, so it keeps m1.2 to the ring's met1."""
    band = tech.rule("licon.size") / 2 + tech.rule("met1.mcon_enclosure")
    return round(tech.rule("met1.space") + band - WIDTH / 2, 6)


def around(parts, kind="p", metal=()):
    """Inner edge of a ring that clears every part and every met1 box.

    An n ring draws its own well over the parts, so their wells need no
    clearance from it.
    """
    if not parts:
        raise DrawError("a guard ring needs at least one part to enclose")
    keep = []
    for part in parts:
        for diff_kind, box in part.diffs:
            if diff_kind == "diode":
                space = diode_space()
            else:
                space = tech.rule("ring.diff_space")
            keep.append((box, space))
        if part.extent is not None:
            keep.append((part.extent, tech.rule("ring.extent_space")))
        for box in part.wells if kind == "p" else []:
            keep.append((box, tech.rule("nwell.ptap_space")))
    if not keep:
        raise DrawError("the parts hold no diffusion, extent or well to enclose")
    keep += [(box, met1_space()) for box in metal]
    x1 = min(box[0] - space for box, space in keep)
    y1 = min(box[1] - space for box, space in keep)
    x2 = max(box[2] + space for box, space in keep)
    y2 = max(box[3] + space for box, space in keep)
    return (snap_down(x1), snap_down(y1), snap_up(x2), snap_up(y2))


def _levels(sides):
    levels = {side: "met1" for side in SIDES}
    for side, level in (sides or {}).items():
        if side not in SIDES:
            raise DrawError(f"ring side {side!r} must be one of {', '.join(SIDES)}")
        if level not in LEVELS:
            raise DrawError(f"ring side level {level!r} must be one of {', '.join(LEVELS)}")
        levels[side] = level
    return levels


# ============================================================================
# Drawing
# ============================================================================

def draw(canvas, inner=None, net=None, kind="p", sides=None, centre=None):
    """Draw a ring by its inner edge, or by its centre line; label it net on met1.

    A p ring is a substrate tie. An n ring is the n+ tie of an n-well that
    covers the ring and everything inside it. sides maps a side to the
    highest layer drawn on it (tap, li or met1, the default).
    """
    if kind not in ("p", "n"):
        raise DrawError(f"ring kind = {kind!r} must be 'p' or 'n'")
    if (inner is None) == (centre is None):
        raise DrawError("a guard ring takes either its inner edge or its centre line")
    w = WIDTH
    half_width = w / 2
    if centre is not None:
        inner = (centre[0] + half_width, centre[1] + half_width,
                 centre[2] - half_width, centre[3] - half_width)
    x1, y1, x2, y2 = inner
    if x2 - x1 < 1.0 - 1e-9 or y2 - y1 < 1.0 - 1e-9:
        raise DrawError(f"a guard ring needs at least 1 um inside, got "
                        f"{x2 - x1:.3f} um by {y2 - y1:.3f} um")
    levels = _levels(sides)
    outer = (x1 - w, y1 - w, x2 + w, y2 + w)
    cx1, cx2 = x1 - half_width, x2 + half_width
    cy1, cy2 = y1 - half_width, y2 + half_width

    # taps, the horizontal sides over the corners
    canvas.box("tap", x1 - w, y1 - w, x2 + w, y1)
    canvas.box("tap", x1 - w, y2, x2 + w, y2 + w)
    canvas.box("tap", x1 - w, y1, x1, y2)
    canvas.box("tap", x2, y1, x2 + w, y2)

    # licons and li, corners left to the horizontal sides
    size = tech.rule("licon.size")
    space = tech.rule("licon.space")
    half = size / 2
    li_half = max(half, tech.rule("li.width") / 2)
    li = dict.fromkeys(SIDES)
    # A shared ring keeps its cuts half a space inside the abutment lines, so
    # the cuts of abutted copies either coincide or keep their spacing.
    shared = centre is not None
    tap_end = tech.rule("licon.tap_enclosure")
    if shared:
        row = (cx1 + space / 2, cx2 - space / 2)
    else:
        row = (x1 - w + tap_end, x2 + w - tap_end)
    for side, cy in (("bottom", cy1), ("top", cy2)):
        if levels[side] != "tap":
            canvas.cuts("licon", row[0], cy - half, row[1], cy + half, size, space)
            li[side] = canvas.box("li", cx1 - li_half, cy - li_half, cx2 + li_half,
                                  cy + li_half)
    for side, cx in (("left", cx1), ("right", cx2)):
        if levels[side] != "tap":
            canvas.cuts("licon", cx - half, cy1 + half + space, cx + half,
                        cy2 - half - space, size, space)
            li[side] = canvas.box("li", cx - li_half, cy1 - li_half, cx + li_half,
                                  cy2 + li_half)

    # mcons and met1, clear of the corners
    msize = tech.rule("mcon.size")
    mspace = tech.rule("mcon.space")
    m_half = half + tech.rule("met1.mcon_enclosure")
    m1_end = tech.rule("met1.mcon_enclosure_end") - tech.rule("met1.mcon_enclosure")
    met1 = dict.fromkeys(SIDES)
    if shared:
        row = (cx1 + mspace / 2, cx2 - mspace / 2)
    else:
        row = (cx1 - half + m1_end, cx2 + half - m1_end)
    for side, cy in (("bottom", cy1), ("top", cy2)):
        if levels[side] == "met1":
            canvas.cuts("mcon", row[0], cy - half, row[1], cy + half, msize, mspace)
            met1[side] = canvas.box("met1", cx1 - m_half, cy - m_half, cx2 + m_half,
                                    cy + m_half)
    for side, cx in (("left", cx1), ("right", cx2)):
        if levels[side] == "met1":
            canvas.cuts("mcon", cx - half, cy1 + half + mspace, cx + half,
                        cy2 - half - mspace, msize, mspace)
            met1[side] = canvas.box("met1", cx - m_half, cy1 - m_half, cx + m_half,
                                    cy2 + m_half)

    # implant, well and marker
    sdm = tech.rule("sdm.diff_enclosure")
    ox1, oy1, ox2, oy2 = outer
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box(implant, ox1 - sdm, oy1 - sdm, ox2 + sdm, y1 + sdm)
    canvas.box(implant, ox1 - sdm, y2 - sdm, ox2 + sdm, oy2 + sdm)
    canvas.box(implant, ox1 - sdm, y1 + sdm, x1 + sdm, y2 - sdm)
    canvas.box(implant, x2 - sdm, y1 + sdm, ox2 + sdm, y2 - sdm)
    hvi = tech.rule("hvi.diff_enclosure")
    if kind == "n":
        well = tech.rule("nwell.ntap_enclosure")
        canvas.box("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)
        hvi = max(hvi, well)
    canvas.box("hvi", ox1 - hvi, oy1 - hvi, ox2 + hvi, oy2 + hvi)

    ring = Ring(outer, tuple(inner), (cx1, cy1, cx2, cy2), li, met1)
    if net:
        labelled = next((met1[side] for side in SIDES if met1[side] is not None), None)
        if labelled is None:
            raise DrawError(f"the ring carries no met1 to label {net} on")
        canvas.pin("met1", net, *labelled)
    return ring


def enclose(canvas, parts, net=None, kind="p", sides=None, metal=()):
    """Draw a ring just clear of every part and every met1 box."""
    return draw(canvas, around(parts, kind, metal), net=net, kind=kind, sides=sides)


# ============================================================================
# Joining parts to the ring
# ============================================================================

def connect_down(canvas, ring, strip):
    """Run a li strip straight down onto the ring's bottom side."""
    canvas.box("li", strip[0], ring.band("li", "bottom")[1], strip[2], strip[3])


def connect_up(canvas, ring, strip):
    """Run a li strip straight up onto the ring's top side."""
    canvas.box("li", strip[0], strip[1], strip[2], ring.band("li", "top")[3])


def connect_away(canvas, ring, strip, bar):
    """Run a li strip onto the ring side away from its device's gate bar."""
    if bar[1] >= strip[3]:
        connect_down(canvas, ring, strip)
    else:
        connect_up(canvas, ring, strip)


# ============================================================================
# Guarded device
# ============================================================================

def nmos(canvas, device, w, l, nets=("D", "G", "S"), x=0.0, y=0.0, flip_x=False,
         flip_y=False, name="XM1"):
    """One NMOS without a ring; ports on li."""
    mos.require_type(device, "n", "guard_ring.nmos")
    if len(nets) != 3:
        raise DrawError(f"an NMOS needs three nets (D G S), got {nets!r}")
    frame = canvas.at(x, y, flip_x, flip_y)
    transistor = mos.draw(frame, device, w, l)
    drain, gate, source = nets
    part = Part(diffs=[("n", transistor.diff)], extent=transistor.extent)
    part.add_port(drain, "li", transistor.strips[0])
    part.add_port(source, "li", transistor.strips[1])
    part.add_port(gate, "li", transistor.bar_li)
    part.add_pad(drain, *transistor.pads[0])
    part.add_pad(source, *transistor.pads[1])
    part.add_device(name, device, nets, transistor.channels[0], transistor.sd)
    return part.exported(frame)


def guarded_nmos(layout, name, device, w, l, nets=("D", "G", "S"), body="VSS",
                 device_name="XM1"):
    """One NMOS inside a p+ ring that is the cell's only substrate tie."""
    if len(nets) != 3:
        raise DrawError(f"guarded_nmos needs three nets (D G S), got {nets!r}")
    canvas = Canvas(layout, name)
    canvas.circuit = netlist.Circuit(list(nets) + [body], substrate=body)
    part = nmos(canvas, device, w, l, nets, name=device_name)
    canvas.circuit.devices = part.devices
    pins = [li_pin(canvas, net, *part.pad(net)) for net in nets]
    enclose(canvas, [part], net=body, metal=pins)
    return canvas

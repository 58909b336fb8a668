# ----------------------------------------------------------------------------
# polyres.py   p+ poly resistor chain, res_high_po_0p35
# ----------------------------------------------------------------------------
"""Straight vertical segments of sky130_fd_pr__res_high_po_0p35, side by side
and joined in series on li.

Each segment is 0.35 um poly with a 2.08 um contact head past each end of
its body, one 0.19 um by 2 um licon in each head and a li pad over it. The
body is the poly under the poly resistor marker (GDS 66/13), whose length
Magic and the kit's LVS deck both extract as l. One box each of p+ implant,
npc and the precision resistor implant (rpm) covers the whole chain.

Segment k and k + 1 are joined at the top when k is even and at the bottom
when k is odd, so node j of the chain lies at the top for odd j. Every
segment's body starts at the same y, so a top join between segments of
different length runs up over the shorter one to the head of the longer.
Every named node carries one mcon at a gap centre (or half a pitch outside
the first or last segment), from which a met1 line of the caller's can rise
past the top of the chain. The primitive draws no met1.
"""

from licop import netlist, tech
from licop.draw import Canvas, DrawError, check_min, on_grid, snap_up
from licop.primitives import guard_ring
from licop.primitives.part import Part, union

DEVICE = "sky130_fd_pr__res_high_po_0p35"

# kit rules and the kit's device generator, um
WIDTH          = 0.35    # the 0p35 body
MIN_LENGTH     = 0.51    # P+ poly.1a on Magic's body, which is l less 0.16
HEAD           = 2.08    # poly past the body; Magic's xpc reaches 2.16 (licon.1c + li.5)
LICON_WIDTH    = 0.19    # licon.1b
LICON_LENGTH   = 2.0     # licon.1c
LI_ENCLOSURE   = 0.08    # li.5
SPACE          = 0.21    # poly.2 between precision resistors
PSDM_ENCLOSURE = 0.11    # as Magic writes them around its own device
NPC_ENCLOSURE  = 0.095
RPM_ENCLOSURE  = 0.2     # rpm.3
RPM_WIDTH      = 1.27    # rpm.1a
DIFF_SPACE     = 0.48    # poly.9, resistor to any diffusion or tap

# width of the met1 line that a caller runs up from a node's mcon
LINE = 0.23


def pitch():
    """Centre-to-centre distance of neighbouring segments, um."""
    return snap_up(WIDTH + SPACE)


def check(lengths, device=DEVICE):
    """Refuse a device or a segment length that cannot be drawn."""
    check_device(device)
    if isinstance(lengths, (str, bytes)) or not hasattr(lengths, "__len__") or not lengths:
        raise DrawError(f"lengths = {lengths!r} must list the body length of at least one "
                        "segment")
    for index, length in enumerate(lengths):
        check_length(length, f"lengths[{index}]")


def check_device(device):
    if device != DEVICE:
        raise DrawError(f"device {device!r} is not {DEVICE}, the only poly resistor licop draws")


def check_length(length, name="l"):
    on_grid(length, name)
    check_min(length, MIN_LENGTH, name, f"P+ poly.1a, minimum l of {DEVICE}")


# ============================================================================
# Chain
# ============================================================================

def _centre(index):
    return round(WIDTH / 2 + index * pitch(), 6)


def _band(index, top, length):
    """li over the contact head at one end of a segment."""
    half = WIDTH / 2
    centre = _centre(index)
    if top:
        return (centre - half, length - LI_ENCLOSURE, centre + half, length + HEAD)
    return (centre - half, -HEAD, centre + half, LI_ENCLOSURE)


def draw(canvas, lengths, nodes, x=0.0, y=0.0, name="XR", device=DEVICE):
    """A chain of segments with the lower body ends on y, the first poly edge on x.

    nodes holds one net per segment end, len(lengths) + 1 in all. None is an
    inner node with no mcon. Each named node is a port on li (the pad that
    holds its mcon) and on mcon.
    """
    check(lengths, device)
    lengths = [round(float(length), 6) for length in lengths]
    count = len(lengths)
    nodes = list(nodes)
    if len(nodes) != count + 1:
        raise DrawError(f"nodes holds {len(nodes)} nets for {count} segments; a chain needs "
                        f"{count + 1}, one for each segment end")
    for index in (0, count):
        if nodes[index] is None:
            raise DrawError(f"nodes[{index}] is an end of the chain and must name a net")
    frame = canvas.at(x, y)
    step = pitch()
    half = WIDTH / 2

    # segments
    bodies = []
    for index, length in enumerate(lengths):
        centre = _centre(index)
        frame.box("poly", centre - half, -HEAD, centre + half, length + HEAD)
        bodies.append(frame.box("poly_res", centre - half, 0, centre + half, length))
        cut = LICON_WIDTH / 2
        frame.box("licon", centre - cut, -LICON_LENGTH, centre + cut, 0)
        frame.box("licon", centre - cut, length, centre + cut, length + LICON_LENGTH)
        for top in (False, True):
            frame.box("li", *_band(index, top, length))

    # joins and node pads
    mcon = tech.rule("mcon.size") / 2
    part = Part()
    pads = []
    for node in range(count + 1):
        top = node % 2 == 1
        if node == 0 or node == count:
            index = 0 if node == 0 else count - 1
            band = _band(index, top, lengths[index])
            side = -1 if node == 0 else 1
            gap = _centre(index) + side * step / 2
            pad = union([band, (gap - mcon, band[1], gap + mcon, band[3])])
            height = lengths[index] if top else 0.0
        else:
            left, right = node - 1, node
            gap = _centre(left) + step / 2
            if top:
                height = max(lengths[left], lengths[right])
                pad = (_centre(left) - half, height - LI_ENCLOSURE, _centre(right) + half,
                       height + HEAD)
                short = min(lengths[left], lengths[right])
                if short < height:
                    # up over the shorter segment and the gap, clear of the longer body
                    if lengths[left] < lengths[right]:
                        column = (_centre(left) - half, _centre(right) - half)
                    else:
                        column = (_centre(left) + half, _centre(right) + half)
                    frame.box("li", column[0], short - LI_ENCLOSURE, column[1], height + HEAD)
            else:
                height = 0.0
                pad = (_centre(left) - half, -HEAD, _centre(right) + half, LI_ENCLOSURE)
        pad = frame.box("li", *pad)
        pads.append(pad)
        net = nodes[node]
        if net is None:
            continue
        middle = round(height + (HEAD - LI_ENCLOSURE) / 2, 6) if top else \
            round((LI_ENCLOSURE - HEAD) / 2, 6)
        cut = frame.box("mcon", gap - mcon, middle - mcon, gap + mcon, middle + mcon)
        part.add_port(net, "li", pad)
        part.add_port(net, "mcon", cut)

    # implants over the whole chain
    span = (0.0, -HEAD, round((count - 1) * step + WIDTH, 6), max(lengths) + HEAD)
    x1, y1, x2, y2 = span
    frame.box("psdm", x1 - PSDM_ENCLOSURE, y1 - PSDM_ENCLOSURE, x2 + PSDM_ENCLOSURE,
              y2 + PSDM_ENCLOSURE)
    frame.box("npc", x1 - NPC_ENCLOSURE, y1 - NPC_ENCLOSURE, x2 + NPC_ENCLOSURE,
              y2 + NPC_ENCLOSURE)
    side = max(RPM_ENCLOSURE, snap_up((RPM_WIDTH - (x2 - x1)) / 2))
    rpm = frame.box("rpm", x1 - side, y1 - RPM_ENCLOSURE, x2 + side, y2 + RPM_ENCLOSURE)

    # A ring keeps ring.extent_space from the extent, so the extent stands
    # far enough past the poly for the ring's tap to keep poly.9.
    grow = round(DIFF_SPACE - tech.rule("ring.extent_space"), 6)
    part.extent = union([rpm, (x1 - grow, y1 - grow, x2 + grow, y2 + grow), *pads])

    for index, body in enumerate(bodies):
        ends = [nodes[index] or f"{name}_n{index}", nodes[index + 1] or f"{name}_n{index + 1}"]
        part.add_device(f"{name}{index}", device, ends, body)
    return part.exported(frame)


# ============================================================================
# Cell
# ============================================================================

def polyres(layout, name, lengths, nets=("R1", "R2"), body="VSS", device=DEVICE):
    """A chain in its own p+ ring, its two ends on met1 lines that rise past its top."""
    if len(nets) != 2:
        raise DrawError(f"a resistor chain cell needs two end nets, got {nets!r}")
    canvas = Canvas(layout, name)
    canvas.circuit = netlist.Circuit(list(nets) + [body], substrate=body)
    nodes = [nets[0]] + [None] * (len(lengths) - 1) + [nets[1]]
    part = draw(canvas, lengths, nodes, device=device)
    canvas.circuit.devices = part.devices

    top = part.extent[3]
    lines = []
    for net in nets:
        x1, y1, x2, y2 = part.port(net, "mcon")
        centre = (x1 + x2) / 2
        end = tech.rule("met1.mcon_enclosure_end")
        line = canvas.box("met1", centre - LINE / 2, y1 - end, centre + LINE / 2, top)
        canvas.pin("met1", net, *line)
        lines.append(line)
    guard_ring.enclose(canvas, [part], net=body, metal=lines)
    return canvas

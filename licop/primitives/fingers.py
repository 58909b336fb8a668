# ----------------------------------------------------------------------------
# fingers.py   multi-finger MOS with end dummies
# ----------------------------------------------------------------------------
"""A common-source finger array with one dummy finger at each end.

The sources and the dummies sit on the tie net (VSS for an NMOS in a p+
ring, VDD for a PMOS in an n-well with its n+ ring), so every dummy is off
and shorted. Drains are joined on met1 and the gates by their poly bar.
"""

from licop import draw, tech
from licop.draw import DrawError
from licop.primitives import guard_ring, mos


def fingers(layout, name, device, w, l, nf, nets=("D", "G"), tie=None):
    """Draw nf active fingers between two dummies."""
    kind = tech.device(device)["type"]
    if len(nets) != 2:
        raise DrawError(f"fingers needs two nets (drain, gate), got {nets!r}")
    if nf < 2 or nf % 2:
        raise DrawError(f"nf = {nf} must be even and at least 2, so both ends are sources")
    tie = tie or ("VSS" if kind == "n" else "VDD")
    drain, gate = nets
    canvas = draw.Canvas(layout, name)

    left = mos.draw(canvas, device, w, l, gate_side="bottom")
    main = mos.draw(canvas, device, w, l, nf=nf, x=left.diff[2] - mos.SD, skip=(0,))
    right = mos.draw(canvas, device, w, l, x=main.diff[2] - mos.SD, gate_side="bottom",
                     skip=(0,))
    extent = (left.extent[0], left.extent[1], right.extent[2], main.extent[3])
    ring = guard_ring.draw(canvas, guard_ring.around([left.diff, main.diff, right.diff],
                                                    extent), kind="p" if kind == "n" else "n")
    floor = ring.li[0][1]

    # dummies and sources down to the ring
    for dummy in (left, right):
        canvas.box("li", dummy.diff[0], floor, dummy.diff[2], dummy.bar_li[3])
    sources = [left.strips[0], left.strips[1]] + main.strips[2::2] + [right.strips[1]]
    for strip in sources:
        guard_ring.connect_down(canvas, ring, strip)

    # drains on met1
    drains = [draw.li_to_met1(canvas, *strip) for strip in main.strips[1::2]]
    if len(drains) > 1:
        height = tech.rule("mcon.size") + 2 * tech.rule("met1.mcon_enclosure")
        canvas.box("met1", drains[0][0], drains[0][1], drains[-1][2], drains[0][1] + height)
    canvas.pin("met1", drain, *drains[0])
    draw.li_pin(canvas, gate, main.bar_li)
    canvas.pin("met1", tie, *ring.met1[0])
    return canvas

# ----------------------------------------------------------------------------
# moscap.py   NMOS gate capacitor
# ----------------------------------------------------------------------------
"""NMOS capacitor: the gate is the top plate, source, drain and body the bottom."""

from licop import draw
from licop.primitives import guard_ring, mos

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"


def moscap(layout, name, w, l, top="TOP", bottom="BOT", device=DEVICE):
    """Draw a w by l capacitor inside its own bottom-plate guard ring."""
    mos.require_type(device, "n", "moscap")
    canvas = draw.Canvas(layout, name)
    device = mos.draw(canvas, device, w, l, nf=1)
    ring = guard_ring.draw(canvas, guard_ring.around([device.diff], device.extent))

    # source and drain strips down to the ring
    ring_li = ring.li[0]
    for strip in device.strips:
        canvas.box("li", strip[0], ring_li[1], strip[2], strip[3])

    # top plate on met1 over the gate bar
    bar = device.bar_li
    met1 = draw.li_to_met1(canvas, *bar)
    canvas.pin("met1", top, *met1)
    canvas.pin("met1", bottom, *ring.met1[0])
    return canvas

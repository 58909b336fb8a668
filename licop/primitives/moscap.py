# ----------------------------------------------------------------------------
# moscap.py   NMOS gate capacitors
# ----------------------------------------------------------------------------
"""NMOS capacitor: the gate is the top plate, source, drain and body the bottom."""

from licop import netlist, tech
from licop.draw import Canvas, DrawError, li_pin
from licop.primitives import guard_ring, mos
from licop.primitives.part import Part, union

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"


def draw(canvas, w, l, nets=("TOP", "BOT"), device=DEVICE, x=0.0, y=0.0, flip_x=False,
         flip_y=False, name="XM1"):
    """A w by l capacitor without a ring; the plates are ports on li."""
    mos.require_type(device, "n", "moscap")
    if len(nets) != 2:
        raise DrawError(f"a MOS capacitor needs two nets (top, bottom), got {nets!r}")
    top, bottom = nets
    frame = canvas.at(x, y, flip_x, flip_y)
    plate = mos.draw(frame, device, w, l)
    part = Part(diffs=[("n", plate.diff)], extent=plate.extent)
    part.add_device(name, device, (bottom, top, bottom), plate.channels[0], plate.sd)
    part.add_port(top, "li", plate.bar_li)
    for strip, pad in zip(plate.strips, plate.pads):
        part.add_port(bottom, "li", strip)
        part.add_pad(bottom, *pad)
    return part.exported(frame)


def pair(canvas, w, l, nets=("C1", "C2", "BOT"), device=DEVICE, x=0.0, y=0.0, second=None,
         names=("XC1", "XC2")):
    """Two capacitors mirrored about the line between them.

    The first sits with its diffusion's lower-left corner at (x, y), the
    second is its mirror image at the minimum diffusion spacing. second is
    the (w, l) of the second where it differs from the first.
    """
    if len(nets) != 3:
        raise DrawError(f"a capacitor pair needs three nets (C1, C2, bottom), got {nets!r}")
    first_top, second_top, bottom = nets
    if len(names) != 2:
        raise DrawError(f"a capacitor pair needs two device names, got {names!r}")
    left = draw(canvas, w, l, (first_top, bottom), device, x, y, name=names[0])
    mirror = round(2 * left.diffs[0][1][2] + tech.rule("diff.space"), 6)
    w2, l2 = second if second is not None else (w, l)
    right = draw(canvas, w2, l2, (second_top, bottom), device, mirror - x, y, flip_x=True,
                 name=names[1])
    part = Part(diffs=left.diffs + right.diffs, extent=union([left.extent, right.extent]))
    for device in left.devices + right.devices:
        part.add_device(device.name, device.model, device.nodes, device.box, device.terminals)
    for piece in (left, right):
        for net, boxes in piece.ports.items():
            for layer, box in boxes:
                part.add_port(net, layer, box)
    return part


# ============================================================================
# Cells with their own ring
# ============================================================================

def _cell(layout, name, part_of, tops, bottom):
    canvas = Canvas(layout, name)
    part = part_of(canvas)
    canvas.circuit = netlist.Circuit(list(tops) + [bottom], part.devices, substrate=bottom)
    pins = [li_pin(canvas, top, part.port(top)) for top in tops]
    ring = guard_ring.enclose(canvas, [part], net=bottom, metal=pins)
    for strip in part.boxes(bottom):
        guard_ring.connect_down(canvas, ring, strip)
    return canvas


def moscap(layout, name, w, l, top="TOP", bottom="BOT", device=DEVICE, device_name="XM1"):
    """One capacitor inside its bottom-plate guard ring."""
    return _cell(layout, name,
                 lambda canvas: draw(canvas, w, l, (top, bottom), device, name=device_name),
                 [top], bottom)


def cap_pair(layout, name, w, l, nets=("C1", "C2", "VSS"), device=DEVICE,
             names=("XC1", "XC2")):
    """Two mirrored capacitors inside one bottom-plate guard ring."""
    return _cell(layout, name, lambda canvas: pair(canvas, w, l, nets, device, names=names),
                 nets[:2], nets[2])

# ----------------------------------------------------------------------------
# fingers.py   multi-finger MOS with end dummies
# ----------------------------------------------------------------------------
"""A common-source finger array with one dummy finger at each end.

The sources and the dummies sit on the tie net (VSS for an NMOS, VDD for a
PMOS in its n-well), so every dummy is off and shorted. Drains are joined
on met1 and the gates by their poly bar.
"""

from licop import draw as drawing
from licop import netlist, tech
from licop.draw import Canvas, DrawError
from licop.primitives import guard_ring, mos
from licop.primitives.part import Part, union


def draw(canvas, device, w, l, nf, nets=("D", "G"), tie=None, x=0.0, y=0.0, flip_x=False,
         flip_y=False):
    """nf active fingers between two dummies, without a ring.

    The drain is a port on met1, the gate and the tie on li.
    """
    kind = tech.device(device)["type"]
    if len(nets) != 2:
        raise DrawError(f"fingers needs two nets (drain, gate), got {nets!r}")
    if not isinstance(nf, int) or nf < 2 or nf % 2:
        raise DrawError(f"nf = {nf} must be even and at least 2, so both ends are sources")
    tie = tie or ("VSS" if kind == "n" else "VDD")
    drain, gate = nets
    frame = canvas.at(x, y, flip_x, flip_y)

    # the dummies' far side faces the main bar
    left = mos.draw(frame, device, w, l, gate_side="bottom", flush=True)
    main = mos.draw(frame, device, w, l, nf=nf, x=left.diff[2] - mos.SD, skip=(0,))
    right = mos.draw(frame, device, w, l, x=main.diff[2] - mos.SD, gate_side="bottom",
                     skip=(0,), flush=True)
    part = Part(diffs=[(kind, box.diff) for box in (left, main, right)],
                extent=union([left.extent, main.extent, right.extent]),
                wells=[box.well for box in (left, main, right) if box.well])

    # fingers left to right, then the dummies, each with its shared strip as drain
    for finger in range(nf):
        strips = (main.sd[finger + 1], main.sd[finger])
        if finger % 2:
            strips = strips[::-1]
        part.add_device(f"XM{finger + 1}", device, (drain, gate, tie), main.channels[finger],
                        strips)
    part.add_device("XDL", device, (tie, tie, tie), left.channels[0], (left.sd[1], left.sd[0]))
    part.add_device("XDR", device, (tie, tie, tie), right.channels[0], (right.sd[0], right.sd[1]))

    # each dummy's gate and strips on one li plate, as tall as the strips' li
    # so that no notch is left where a strip stands past the diffusion
    for dummy, strips in ((left, left.strips), (right, [main.strips[-1], right.strips[1]])):
        top = max([dummy.diff[3]] + [strip[3] for strip in strips])
        part.add_port(tie, "li", frame.box("li", dummy.diff[0], dummy.bar_li[1],
                                           dummy.diff[2], top))
    for strip in main.strips[2:-1:2]:
        part.add_port(tie, "li", strip)

    # drains on met1
    drains = [drawing.li_to_met1(frame, *window, avoid=avoid)
              for window, avoid in main.pads[1::2]]
    if len(drains) > 1:
        height = tech.rule("mcon.size") + 2 * tech.rule("met1.mcon_enclosure")
        drains.append(frame.box("met1", drains[0][0], drains[0][1], drains[-1][2],
                                drains[0][1] + height))
    for box in drains:
        part.add_port(drain, "met1", box)
    part.add_port(gate, "li", main.bar_li)
    return part.exported(frame)


def fingers(layout, name, device, w, l, nf, nets=("D", "G"), tie=None):
    """The array in its own ring: p+ for an NMOS, an n+ tied n-well for a PMOS."""
    kind = tech.device(device)["type"]
    tie = tie or ("VSS" if kind == "n" else "VDD")
    canvas = Canvas(layout, name)
    part = draw(canvas, device, w, l, nf, nets, tie)
    circuit = netlist.Circuit([nets[0], nets[1], tie], part.devices)
    if kind == "n":
        circuit.substrate = tie
    else:
        circuit.well = tie
    canvas.circuit = circuit
    canvas.pin("met1", nets[0], *part.port(nets[0], "met1"))
    pins = part.boxes(nets[0]) + [drawing.li_pin(canvas, nets[1], part.port(nets[1]))]
    ring = guard_ring.enclose(canvas, [part], kind="p" if kind == "n" else "n", metal=pins)
    for box in part.boxes(tie):
        guard_ring.connect_down(canvas, ring, box)
    canvas.pin("met1", tie, *ring.band("met1", "bottom"))
    return canvas

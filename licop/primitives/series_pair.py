# ----------------------------------------------------------------------------
# series_pair.py   two NMOS in series on one diffusion
# ----------------------------------------------------------------------------
"""Two NMOS devices in series, A-GA-COM-GB-B, each of its own size.

The devices share the COM strip. Where their widths differ, the narrower
device stands a jog clear of the wider diffusion, and where only one is
native the strip grows until its LVTN clears the other gate. The matched
switch pair is the equal-size form, and a stacked form puts its two devices
in two rows, mirrored about the row line, with COM joined on li.
"""

from licop import netlist, tech
from licop.draw import Canvas, DrawError, li_pin, snap_up
from licop.primitives import guard_ring, mos
from licop.primitives.part import Part, union

NETS = 5


def jog(bar_beside):
    """Step of the narrower device's diffusion past the wider one's shared strip.

    The narrower gate's poly must clear the wider diffusion (poly.4). With
    its bar on the side where the wider diffusion stands out, the bar's
    licons must also keep licon.14 to it and its li keep li.3 to the strip's
    li.
    """
    steps = [tech.rule("poly.diff_space")]
    if bar_beside:
        strip_inset = (mos.SD - tech.rule("licon.size")) / 2
        steps += [tech.rule("licon.poly_diff_space") - tech.rule("licon.poly_enclosure_end"),
                  tech.rule("li.space") - strip_inset]
    return snap_up(max(steps))


def native_gap():
    """Gate to gate along the shared diffusion where one device is native.

    The native gate's LVTN stands lvtn.4b past it and keeps lvtn.3b (the
    larger of lvtn.3a and lvtn.3b) to the other gate. This also keeps the
    other gate more than 0.35 um away, the distance within which Magic's
    GDS input takes a native gate for a thick-oxide one.
    """
    space = max(tech.rule("lvtn.gate_space"), tech.rule("lvtn.gate_space_sd"))
    return round(tech.rule("lvtn.gate_enclosure") + space, 6)


def _check(first, second, nets, names=("XA", "XB")):
    if len(nets) != NETS:
        raise DrawError(f"a series pair needs five nets (A GA COM GB B), got {nets!r}")
    if len(names) != 2:
        raise DrawError(f"a series pair needs two device names, got {names!r}")
    for size, role in ((first, "first"), (second, "second")):
        if len(size) != 3:
            raise DrawError(f"the {role} device must be (model, w, l), got {size!r}")
        mos.require_type(size[0], "n", f"series pair {role} device")


def _sides(first, second, gate_sides):
    if gate_sides is None:
        gate_sides = ["top", "top"]
        if first[1] != second[1]:
            gate_sides[0 if first[1] < second[1] else 1] = "bottom"
    if len(gate_sides) != 2 or any(side not in ("top", "bottom") for side in gate_sides):
        raise DrawError(f"gate_sides = {gate_sides!r} must be two of 'top' and 'bottom'")
    return gate_sides


def _step(first, second, gate_sides):
    """Length that the shared strip gains over a plain source or drain strip."""
    step = 0.0
    if first[1] != second[1]:
        narrow = 0 if first[1] < second[1] else 1
        step = jog(gate_sides[narrow] == "top")
    if mos.is_native(first[0]) != mos.is_native(second[0]):
        step = max(step, native_gap() - mos.SD)
    return snap_up(step)


def length(first, second, gate_sides=None):
    """Length along x of the pair's joined diffusion."""
    gate_sides = _sides(first, second, gate_sides)
    return round(3 * mos.SD + first[2] + second[2] + _step(first, second, gate_sides), 6)


def draw(canvas, first, second, nets=("A", "GA", "COM", "GB", "B"), x=0.0, y=0.0,
         flip_x=False, flip_y=False, gate_sides=None, names=("XA", "XB")):
    """Draw the pair with both diffusions' lower edges on y and the first's left
    edge on x.

    first and second are (model, w, l). Both bars are on top, unless the
    widths differ, where the narrower device's bar goes below so that it
    stays clear of the wider diffusion. Every port is on li.
    """
    _check(first, second, nets, names)
    gate_sides = _sides(first, second, gate_sides)
    frame = canvas.at(x, y, flip_x, flip_y)
    left = mos.draw(frame, *first, gate_side=gate_sides[0])
    step = _step(first, second, gate_sides)
    right = mos.draw(frame, *second, x=round(left.diff[2] - mos.SD + step, 6),
                     gate_side=gate_sides[1], skip=(0,))

    a, gate_a, common, gate_b, b = nets
    part = Part(diffs=[("n", left.diff), ("n", right.diff)],
                extent=union([left.extent, right.extent]))
    part.add_port(a, "li", left.strips[0])
    part.add_port(gate_a, "li", left.bar_li)
    part.add_port(common, "li", left.strips[1])
    part.add_port(gate_b, "li", right.bar_li)
    part.add_port(b, "li", right.strips[1])
    part.add_pad(a, *left.pads[0])
    part.add_pad(common, *mos.clip_pad(left.pads[1], [left.bar_li, right.bar_li]))
    part.add_pad(b, *right.pads[1])
    part.add_device(names[0], first[0], (a, gate_a, common), left.channels[0], left.sd)
    part.add_device(names[1], second[0], (common, gate_b, b), right.channels[0], right.sd)
    return part.exported(frame)


def switch_pair(canvas, first, second, nets=("VDD", "RST", "FD", "TG", "PD"), x=0.0,
                y=0.0, flip_x=False, flip_y=False, stacked=False, names=("XA", "XB")):
    """Two identical switches mirrored about their common node.

    In a row, A-GA-COM-GB-B share COM on one diffusion. Stacked, the second
    device is the first mirrored below the row line, and the two COM strips
    are joined on li.
    """
    _check(first, second, nets, names)
    if tuple(first) != tuple(second):
        raise DrawError(f"a matched pair needs identical devices, got {first!r} and {second!r}")
    if not stacked:
        return draw(canvas, first, second, nets, x, y, flip_x, flip_y, names=names)

    device, w, l = first
    frame = canvas.at(x, y, flip_x, flip_y)
    upper = mos.draw(frame, device, w, l, gate_side="top")
    # both gates end between the rows, so their endcaps keep poly.2
    gap = max(tech.rule("diff.space"), 2 * tech.rule("poly.endcap") + tech.rule("poly.space"))
    lower = mos.draw(frame, device, w, l, y=round(-gap - w, 6), gate_side="bottom")
    a, gate_a, common, gate_b, b = nets
    link = union([upper.strips[1], lower.strips[1]])
    frame.box("li", *link)
    # LVTN bridges the rows, whose gap is narrower than lvtn.2
    if upper.native:
        frame.box("lvtn", *union([upper.lvtn, lower.lvtn]))
    part = Part(diffs=[("n", upper.diff), ("n", lower.diff)],
                extent=union([upper.extent, lower.extent]))
    part.add_port(a, "li", upper.strips[0])
    part.add_port(gate_a, "li", upper.bar_li)
    part.add_port(common, "li", link)
    part.add_port(gate_b, "li", lower.bar_li)
    part.add_port(b, "li", lower.strips[0])
    part.add_pad(a, *upper.pads[0])
    part.add_pad(b, *lower.pads[0])
    part.add_device(names[0], device, (a, gate_a, common), upper.channels[0], upper.sd)
    part.add_device(names[1], device, (common, gate_b, b), lower.channels[0],
                    (lower.sd[1], lower.sd[0]))
    return part.exported(frame)


# ============================================================================
# Cells with their own ring
# ============================================================================

def _ports(nets, body):
    return list(nets) + ([body] if body not in nets else [])


def cell(layout, name, first, second, nets, body="VSS", tie=None, names=("XA", "XB")):
    """A series pair in its own p+ ring, every port on met1.

    tie names the net, A or B, whose strip is joined to the ring instead of
    brought out.
    """
    if tie is not None and tie not in (nets[0], nets[4]):
        raise DrawError(f"tie = {tie!r} must be the A or B net of {nets!r}")
    if tie is not None and tie != body:
        raise DrawError(f"tie = {tie!r} joins the ring, so it must be the body net {body!r}")
    canvas = Canvas(layout, name)
    part = draw(canvas, first, second, nets, names=names)
    canvas.circuit = netlist.Circuit(_ports(nets, body), part.devices, substrate=body)
    pins = [li_pin(canvas, net, *part.pad(net)) for net in nets if net != tie]
    ring = guard_ring.enclose(canvas, [part], net=body, metal=pins)
    if tie is not None:
        bar = part.port(nets[1] if tie == nets[0] else nets[3])
        guard_ring.connect_away(canvas, ring, part.port(tie), bar)
    return canvas


def matched_cell(layout, name, first, second, nets, body="VSS", names=("XA", "XB")):
    """The matched switch pair in its own p+ ring."""
    canvas = Canvas(layout, name)
    part = switch_pair(canvas, first, second, nets, names=names)
    canvas.circuit = netlist.Circuit(_ports(nets, body), part.devices, substrate=body)
    pins = [li_pin(canvas, net, *part.pad(net)) for net in nets]
    guard_ring.enclose(canvas, [part], net=body, metal=pins)
    return canvas

# ----------------------------------------------------------------------------
# strip.py   devices in x slots, routed on met1 lines and met2 tracks
# ----------------------------------------------------------------------------
"""Pieces shared by the blocks that give every device an x slot of its own:
the row driver and the charge pump.

Each terminal is a line (net, x, low, high): a met1 line at x, from the
mcon between low and high up or down to the met2 track of its net.
"""

from licop import draw, tech
from licop.draw import DrawError, snap
from licop.primitives import mos

LINE_WIDTH = 0.23       # terminal line, mcon with m1.4 each side
TAP_LENGTH = 0.29


def tap(canvas, x, y, height, implant, net):
    """A tap column contacted along its height; returns its box and its line."""
    box = canvas.box("tap", x, y, x + TAP_LENGTH, y + height)
    sdm = tech.rule("sdm.diff_enclosure")
    canvas.box(implant, box[0] - sdm, box[1] - sdm, box[2] + sdm, box[3] + sdm)
    side = (TAP_LENGTH - tech.rule("licon.size")) / 2
    low = y + tech.rule("licon.tap_enclosure")
    high = y + height - tech.rule("licon.tap_enclosure")
    canvas.cuts("licon", x + side, low, x + TAP_LENGTH - side, high, tech.rule("licon.size"),
                tech.rule("licon.space"))
    end = tech.rule("li.licon_enclosure_end")
    window = canvas.box("li", x + side, low - end, x + TAP_LENGTH - side, high + end)
    canvas.cuts("mcon", *window, tech.rule("mcon.size"), tech.rule("mcon.space"))
    return box, (net, snap(x + TAP_LENGTH / 2), window[1], window[3])


def device(canvas, model, w, l, nodes, x, y):
    """One finger with mcons on its drain, source and bar; returns the drawn
    device and its three lines."""
    drain, gate, source = nodes
    drawn = mos.draw(canvas, model, w, l, x=x, y=y)
    size = tech.rule("mcon.size")
    lines = []
    for net, (window, _) in zip((drain, source), drawn.pads):
        canvas.cuts("mcon", *window, size, tech.rule("mcon.space"))
        lines.append((net, snap((window[0] + window[2]) / 2), window[1], window[3]))
    bar = drawn.bar_li
    centre_x, centre_y = snap((bar[0] + bar[2]) / 2), snap((bar[1] + bar[3]) / 2)
    canvas.box("mcon", centre_x - size / 2, centre_y - size / 2, centre_x + size / 2,
               centre_y + size / 2)
    lines.append((gate, centre_x, centre_y - size / 2, centre_y + size / 2))
    return drawn, lines


def spans(lines, skip, half):
    """(net, lowest x, highest x) of each net's lines, widened by half a via pad."""
    found = []
    for net in dict.fromkeys(net for net, _, _, _ in lines):
        if net in skip:
            continue
        xs = [x for line_net, x, _, _ in lines if line_net == net]
        found.append((net, round(min(xs) - half, 6), round(max(xs) + half, 6)))
    return found


def pack(spans, levels, name):
    """Left-edge packing of (net, low x, high x) onto levels; {net: level}."""
    ends = [None] * len(levels)
    found = {}
    for net, low, high in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if end is None or end + tech.rule("met2.space") <= low + 1e-9:
                ends[index] = high
                found[net] = levels[index]
                break
        else:
            raise DrawError(f"{name}: {len(spans)} signal nets need more than the "
                            f"{len(levels)} met2 tracks that the row holds")
    return found


def via(canvas, x, y):
    draw.stack(canvas, x, y, "met1", "met2", along="y", top_along="x")


def lines_to_tracks(canvas, lines, tracks, doubled=()):
    """Every line up or down to its track, with two vias on the nets in doubled."""
    size, space = tech.rule("via.size"), tech.rule("via.space")
    end = tech.rule("met1.mcon_enclosure_end")
    for net, x, low, high in lines:
        y = tracks[net]
        canvas.box("met1", x - LINE_WIDTH / 2, min(low - end, y), x + LINE_WIDTH / 2,
                   max(high + end, y))
        if net in doubled:
            offset = (size + space) / 2
            via(canvas, x, round(y - offset, 6))
            via(canvas, x, round(y + offset, 6))
        else:
            via(canvas, x, y)

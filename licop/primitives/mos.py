# ----------------------------------------------------------------------------
# mos.py   thick-oxide MOS transistor drawing
# ----------------------------------------------------------------------------
"""One MOS device of one or more fingers, with its implants and contacts.

The diffusion runs along x and the gate fingers along y. Source and drain
strips are numbered from the left; strip 0 is the source of finger 0. The
gates are joined by a poly bar on the gate side, contacted on li.
"""

from dataclasses import dataclass, field

from licop import tech
from licop.draw import DrawError, check_min, on_grid, snap_down, snap_up

SD = tech.rule("mos.sd_length")
BAR = tech.rule("mos.bar_width")


def bar_gap(kind):
    """Diffusion edge to the gate bar, so the bar's licons keep licon.14 or licon.9."""
    space = tech.rule("licon.poly_diff_space" if kind == "n" else "licon.poly_pdiff_space")
    return round(space - tech.rule("licon.poly_enclosure"), 6)


@dataclass
class Mos:
    """Drawn geometry of one device, in um."""
    device: str
    w: float
    l: float
    nf: int
    diff: tuple
    gates: list
    strips: list = field(default_factory=list)
    bar: tuple = None
    bar_li: tuple = None
    extent: tuple = None
    well: tuple = None
    lvtn: tuple = None
    pads: list = field(default_factory=list)
    channels: list = field(default_factory=list)
    sd: list = field(default_factory=list)     # diffusion of each strip

    @property
    def kind(self):
        return tech.device(self.device)["type"]

    @property
    def native(self):
        return is_native(self.device)


def is_native(device):
    return bool(tech.device(device).get("native"))


def check_size(device, w, l, nf=1):
    """Reject a device or size that the kit's 5 V rules cannot draw."""
    limits = tech.device(device)
    on_grid(w, "w")
    on_grid(l, "l")
    check_min(w, limits["min_w"], "w", f"minimum width of {device}")
    check_min(l, limits["min_l"], "l", f"minimum length of {device}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise DrawError(f"nf = {nf!r} must be a whole number of fingers, at least 1")


def finger_pitch(l):
    return round(l + SD, 6)


def bar_li(w, kind):
    """Lower edge of the bar's li, measured from the diffusion edge below it."""
    return round(w + bar_gap(kind) + tech.rule("licon.poly_enclosure"), 6)


def pad_clearance():
    """A bar's li to the nearest mcon of a strip's met1 pad.

    The strip's met1 stands m1.5 past its mcons and must keep m1.2 from the
    bar's pad, which stands m1.4 past the bar's li.
    """
    return round(tech.rule("met1.mcon_enclosure") + tech.rule("met1.space")
                 + tech.rule("met1.mcon_enclosure_end"), 6)


def pad_limit(w, kind):
    """Highest top of a strip's met1 pad window below the bar."""
    return round(bar_li(w, kind) - pad_clearance(), 6)


def clip_pad(pad, bars):
    """A strip's pad window kept pad_clearance from every bar li above or below it.

    A window clipped on both sides grows its pad evenly.
    """
    window, avoid = pad
    x1, y1, x2, y2 = window
    clearance = pad_clearance()
    sides = set()
    for bar in bars:
        if bar[1] >= y2 - 1e-9:
            y2, side = min(y2, round(bar[1] - clearance, 6)), "top"
        else:
            y1, side = max(y1, round(bar[3] + clearance, 6)), "bottom"
        sides.add(side)
    if y2 - y1 < tech.rule("mcon.size") - 1e-9:
        raise DrawError(f"a strip's met1 pad has {y2 - y1:.3f} um between the gate bars, "
                        f"less than one mcon (m1.2)")
    return (x1, y1, x2, y2), (None if len(sides) == 2 else avoid)


def strip_contacts(w, kind, bar=True, flush=False):
    """Lowest and highest y of a strip's licon column, from the diffusion's lower edge.

    The column is centred, but moves away from the bar, or loses a licon,
    where the strip's li would come within li.3 of the bar's li. flush keeps
    the li within the diffusion on the side away from the bar.
    """
    size = tech.rule("licon.size")
    space = tech.rule("licon.space")
    end = tech.rule("li.licon_enclosure_end")
    side = tech.rule("licon.diff_enclosure")
    enclosure = end if flush else side
    ceiling = bar_li(w, kind) - tech.rule("li.space") - end if bar else w - side
    count = int((w - side - enclosure + space) // (size + space) + 1e-9)
    while count > 0:
        span = count * size + (count - 1) * space
        highest = snap_down(ceiling - span)
        if highest >= enclosure - 1e-9:
            low = min(max(snap_up((w - span) / 2), snap_up(enclosure)), highest)
            return round(low, 6), round(low + span, 6)
        count -= 1
    raise DrawError(f"w = {w} um holds no source or drain licon (licon.5a, li.3)")


def draw(canvas, device, w, l, nf=1, x=0.0, y=0.0, gate_side="top", bar=True,
         implants=True, skip=(), flush=False):
    """Draw a device with its diffusion's lower-left corner at (x, y).

    Strips listed in skip get no contacts, because a neighbour that shares the
    diffusion already contacts them. flush keeps the strips' li within the
    diffusion on the far side, where a neighbour's bar may face it.
    """
    check_size(device, w, l, nf)
    on_grid(x, "x")
    on_grid(y, "y")
    if gate_side not in ("top", "bottom"):
        raise DrawError(f"gate_side = {gate_side!r} must be 'top' or 'bottom'")
    flip = gate_side == "bottom"

    def yspan(x1, y1, x2, y2):
        # y measured up from the diffusion's lower edge, mirrored for a bottom gate
        if flip:
            y1, y2 = w - y1, w - y2
        return (x1, y + min(y1, y2), x2, y + max(y1, y2))

    def ybox(layer, x1, y1, x2, y2):
        return canvas.box(layer, *yspan(x1, y1, x2, y2))

    pitch = finger_pitch(l)
    length = 2 * SD + nf * l + (nf - 1) * SD
    diff = canvas.box("diff", x, y, x + length, y + w)
    mos = Mos(device, w, l, nf, diff, [])

    for strip in range(nf + 1):
        start = x + strip * pitch
        mos.sd.append(canvas.box_in(start, y, start + SD, y + w))
    for finger in range(nf):
        start = x + SD + finger * pitch
        mos.channels.append(canvas.box_in(start, y, start + l, y + w))

    # source and drain strips, short of the bar's li and met1
    size = tech.rule("licon.size")
    end = tech.rule("li.licon_enclosure_end")
    low, high = strip_contacts(w, mos.kind, bar, flush)
    li_low, li_high = min(0.0, low - end), max(w, high + end)
    bar_edge = bar_li(w, mos.kind)
    for strip in range(nf + 1):
        left = x + SD / 2 + strip * pitch - size / 2
        if strip in skip:
            mos.strips.append(None)
            mos.pads.append(None)
            continue
        canvas.cuts("licon", *yspan(left, low, left + size, high), size,
                    tech.rule("licon.space"))
        mos.strips.append(ybox("li", left, li_low, left + size, li_high))
        if bar:
            pad = (yspan(left, li_low, left + size, min(li_high, pad_limit(w, mos.kind))),
                   yspan(left, bar_edge, left + size, bar_edge + size))
        else:
            pad = (mos.strips[-1], None)
        mos.pads.append(pad)

    # gates, endcap on the far side, bar on the gate side
    bar_bottom = w + bar_gap(mos.kind)
    bar_top = bar_bottom + BAR
    for finger in range(nf):
        left = x + SD + finger * pitch
        far = -tech.rule("poly.endcap")
        near = bar_top if bar else w + tech.rule("poly.endcap")
        mos.gates.append(ybox("poly", left, far, left + l, near))
    if bar:
        left = x + SD
        right = x + SD + nf * l + (nf - 1) * SD
        mos.bar = ybox("poly", left, bar_bottom, right, bar_top)
        poly_end = tech.rule("licon.poly_enclosure_end")
        inner = (left + poly_end, right - poly_end)
        cut_bottom = bar_bottom + tech.rule("licon.poly_enclosure")
        window = ybox("li", left, cut_bottom, right, cut_bottom + size)
        canvas.cuts("licon", inner[0], window[1], inner[1], window[3], size,
                    tech.rule("licon.space"))
        mos.bar_li = window
        npc = tech.rule("npc.licon_enclosure")
        ybox("npc", inner[0] - npc, cut_bottom - npc, inner[1] + npc, cut_bottom + size + npc)

    # implants and thick-oxide marker
    if implants:
        draw_implants(canvas, mos)
    near = bar_top if bar else w + tech.rule("poly.endcap")
    far = -tech.rule("poly.endcap")
    if flip:
        mos.extent = (x, y + w - near, x + length, y + w - far)
    else:
        mos.extent = (x, y + far, x + length, y + near)
    return mos


def draw_implants(canvas, mos):
    """Select implant, thick-oxide marker, the HV tip implant of an NMOS, the
    n-well of a PMOS and the LVTN of a native device."""
    x1, y1, x2, y2 = mos.diff
    sdm = tech.rule("sdm.diff_enclosure")
    layer = "nsdm" if mos.kind == "n" else "psdm"
    canvas.box(layer, x1 - sdm, y1 - sdm, x2 + sdm, y2 + sdm)
    hvi = tech.rule("hvi.diff_enclosure")
    if mos.kind == "p":
        # the thick-oxide marker covers the whole well of an HV PMOS
        well = tech.rule("nwell.pdiff_enclosure")
        mos.well = canvas.box("nwell", x1 - well, y1 - well, x2 + well, y2 + well)
        hvi = max(hvi, well)
    canvas.box("hvi", x1 - hvi, y1 - hvi, x2 + hvi, y2 + hvi)
    if mos.kind == "n":
        tip = tech.rule("hvntm.diff_enclosure")
        canvas.box("hvntm", x1 - tip, y1 - tip, x2 + tip, y2 + tip)
    if mos.native:
        # LVTN covers the gates only, so a neighbour on the same diffusion can
        # keep lvtn.3b from it
        low = tech.rule("lvtn.gate_enclosure")
        left = min(gate[0] for gate in mos.gates)
        right = max(gate[2] for gate in mos.gates)
        mos.lvtn = canvas.box("lvtn", left - low, y1 - low, right + low, y2 + low)


def require_type(device, kind, generator):
    """Fail when a generator that draws one polarity is given the other."""
    if tech.device(device)["type"] != kind:
        polarity = "NMOS" if kind == "n" else "PMOS"
        raise DrawError(f"{generator} draws {polarity} only, got {device}")


def junctions(w, l, nf, device="sky130_fd_pr__nfet_g5v0d10v5"):
    """Drawn ad, as, pd and ps of an unshared device as this module draws it, in um."""
    check_size(device, w, l, nf)
    strips = nf + 1
    drains = strips // 2
    sources = strips - drains
    area = w * SD
    perimeter = 2 * (w + SD)
    return {
        "as": round(sources * area, 6), "ad": round(drains * area, 6),
        "ps": round(sources * perimeter, 6), "pd": round(drains * perimeter, 6),
    }

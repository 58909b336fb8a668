# ----------------------------------------------------------------------------
# pixel.py   8T pixel floorplan from ring-less primitives
# ----------------------------------------------------------------------------
"""Floorplan of the 8T pixel: one shared p+ ring on the abutment line, the
device band along one side and the photodiode in the rest.

The band has two rows. The lower holds C1 and C2 as a mirrored pair, and the
SF2 and SF1 stacks on one diffusion that shares VDD (PC-X-SF1-VDD-SF2-Y-SEL).
The upper holds M_S1 and M_S2 over the capacitors and the matched RST and
TG pair, stacked with TG on top, next to the photodiode.
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from licop import tech
from licop.draw import (Canvas, DrawError, li_pin, new_layout, snap, snap_down, snap_up, stack,
                        wire)
from licop.primitives import guard_ring, moscap, mos, photodiode, series_pair
from licop.primitives.part import Part, union

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "pixel.limits.toml"

ROLES = ("RST", "TG", "SF1", "PC", "S1", "S2", "SF2", "SEL", "C1", "C2", "CFD")

# port order of the schematic; the labels take the schematic's own names
PORTS = ("RST", "TG", "PC", "S1", "S2", "SEL", "COL", "VDD", "VSS", "PD")


def row_space():
    """Between the rows' gate bars, so their npc keeps npc.2 without a fill."""
    npc_out = tech.rule("npc.licon_enclosure") - tech.rule("licon.poly_enclosure")
    return round(tech.rule("npc.space") + 2 * npc_out, 6)


@dataclass
class Band:
    parts: dict
    box: tuple

    @property
    def width(self):
        return round(self.box[2] - self.box[0], 6)

    @property
    def height(self):
        return round(self.box[3] - self.box[1], 6)


# ============================================================================
# Pitch
# ============================================================================

def box_limit(path=LIMITS):
    """Largest cell box of the pixel, from its locked pitch rows."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DrawError(f"cannot read the pixel limits {path}: {error}") from None
    found = {row.get("name"): row.get("max") for row in limits.get("spec", [])}
    sides = [found.get("pitch_x"), found.get("pitch_y")]
    if any(not isinstance(side, (int, float)) for side in sides):
        raise DrawError(f"{path} gives no max for both pitch_x and pitch_y")
    return float(sides[0]), float(sides[1])


def ring_overhang():
    """How far the shared ring's drawn layers stand out past the abutment line."""
    return round(guard_ring.WIDTH / 2 + max(tech.rule("hvi.diff_enclosure"),
                                            tech.rule("sdm.diff_enclosure")), 6)


def step(limit):
    """Abutment step that keeps the drawn box within limit."""
    return snap_down(limit - 2 * ring_overhang())


def device_room(limit):
    """Room for diffusions between the ring's inner clearances.

    Every n+ diffusion keeps the island spacing from the shared ring, so the
    diffusions of abutted pixels are hvdifftap.25 apart across it.
    """
    return round(step(limit) - guard_ring.WIDTH - 2 * guard_ring.diode_space(), 6)


# ============================================================================
# Device band
# ============================================================================

def _beside(part):
    """x of a neighbour's diffusion at the minimum spacing right of a part."""
    return round(max(box[2] for _, box in part.diffs) + tech.rule("diff.space"), 6)


def _strip_inset():
    return round((mos.SD - tech.rule("licon.size")) / 2, 6)


def _over_capacitors(caps, first, second):
    """x of M_S1 and M_S2 that puts the N2 strip over C2's gate.

    A short M_S2 would otherwise leave its N2 strip over C1, where the drop
    to C2 crosses N1.
    """
    n2_strip = series_pair.length(first, second) - mos.SD + _strip_inset()
    return snap_up(max(0.0, caps.port("N2")[0] - n2_strip))


def _check_over_capacitors(caps, pair):
    for net in ("N1", "N2"):
        strip, gate = pair.port(net), caps.port(net)
        if strip[0] < gate[0] - 1e-9 or strip[2] > gate[2] + 1e-9:
            raise DrawError(f"the {net} strip of M_S1 and M_S2 does not lie over the "
                            f"gate of its capacitor")


def device_band(canvas, sizes, x=0.0, y=0.0):
    """Draw the pixel's devices ring-less with the band's lower-left at (x, y).

    sizes maps each role of ROLES to (model, w, l). The band's box holds
    every diffusion and the extent of every part.
    """
    missing = [role for role in ROLES if role not in sizes]
    if missing:
        raise DrawError(f"the device band needs sizes for {', '.join(missing)}")
    if sizes["RST"] != sizes["TG"]:
        raise DrawError("M_RST and M_TG must be identical, they are a matched pair")
    # SF1 and SF2 share the VDD strip, and the sinks' bars face the PC and SEL lines
    if sizes["SF1"][1] != sizes["SF2"][1]:
        raise DrawError(f"SF1 and SF2 must have the same width, because they share the VDD "
                        f"strip (SF1 w = {sizes['SF1'][1]:g} um, SF2 w = {sizes['SF2'][1]:g} um)")
    for sink, follower in (("PC", "SF1"), ("SEL", "SF2")):
        if sizes[sink][1] >= sizes[follower][1]:
            raise DrawError(f"{sink} w = {sizes[sink][1]:g} um must be narrower than {follower} "
                            f"(w = {sizes[follower][1]:g} um), so that the {sink} bar faces "
                            f"the {sink} line below the band")
    frame = canvas.at(x, y)
    parts = {}

    # lower row: capacitors, then the follower stacks sharing VDD
    model, w, l = sizes["C1"]
    if sizes["C2"][0] != model:
        raise DrawError("C1 and C2 must be the same device")
    cap_drop = tech.rule("poly.endcap")
    parts["C"] = moscap.pair(frame, w, l, ("N1", "N2", "VSS"), model, 0.0, cap_drop,
                             second=sizes["C2"][1:])
    stack_left = _beside(parts["C"])
    vdd_x = round(stack_left + series_pair.length(sizes["SF1"], sizes["PC"]) - mos.SD, 6)
    drop = round(mos.bar_gap("n") + mos.BAR, 6)
    parts["SF1"] = series_pair.draw(frame, sizes["SF1"], sizes["PC"],
                                    ("VDD", "FD", "X", "PC", "VSS"),
                                    x=round(vdd_x + mos.SD, 6), y=drop, flip_x=True)
    parts["SF2"] = series_pair.draw(frame, sizes["SF2"], sizes["SEL"],
                                    ("VDD", "N2", "Y", "SEL", "COL"), x=vdd_x, y=drop)
    lower = union([part.extent for part in parts.values()])

    # upper row: M_S1 and M_S2 over the capacitors, RST and TG stacked
    # M_S1 and M_S2 share the RST diffusion's lower edge, so the HV tip
    # implants of the two meet without a notch
    row = round(lower[3] + row_space() - lower[1], 6)
    pair_x = _over_capacitors(parts["C"], sizes["S1"], sizes["S2"])
    parts["S1"] = series_pair.draw(frame, sizes["S1"], sizes["S2"],
                                   ("X", "S1", "N1", "S2", "N2"), x=pair_x,
                                   y=round(row + drop, 6))
    _check_over_capacitors(parts["C"], parts["S1"])
    # The switch pair stands as far right as the lower row reaches, so that
    # FD's strip stays right of SF1's gate and the FD wire never crosses X.
    lower_right = max(box[2] for role in ("C", "SF1", "SF2") for _, box in parts[role].diffs)
    switch_length = round(2 * mos.SD + sizes["RST"][2], 6)
    switch_x = max(_beside(parts["S1"]), round(lower_right - switch_length, 6))
    # stacked and flipped, TG is the upper device and its bar faces the photodiode
    parts["RST"] = series_pair.switch_pair(frame, sizes["RST"], sizes["TG"],
                                           ("VDD", "RST", "FD", "TG", "PD"), x=switch_x,
                                           y=round(row + drop + sizes["RST"][1], 6),
                                           flip_y=True, stacked=True)

    box = union([part.extent for part in parts.values()] +
                [box for part in parts.values() for _, box in part.diffs])
    return Band({role: part.exported(frame) for role, part in parts.items()},
                frame.box_out(box))


# ============================================================================
# Floorplan
# ============================================================================

@dataclass
class Floorplan:
    pitch: float
    ring: object
    band: Band
    photodiode: Part
    room: tuple
    fd_cap: Part
    notch: tuple


def _pd_column(band):
    """li column from TG's PD strip up to the photodiode, left of TG's bar."""
    strip = band.parts["RST"].port("PD")
    bar = band.parts["RST"].port("TG")
    right = round(bar[0] - tech.rule("li.space"), 6)
    return (round(right - tech.rule("li.width"), 6), strip[3], right)


def _fd_cap(canvas, size, right, bottom):
    """FD's capacitor with its bar below, diffusion's right edge on right and
    lowest shape on bottom."""
    model, w, l = size
    trial = moscap.draw(Canvas(new_layout(), "trial"), w, l, ("FD", "VSS"), model)
    (_, diff), = trial.diffs
    x = round(right - diff[2], 6)
    y = round(bottom + trial.extent[3], 6)
    return moscap.draw(canvas, w, l, ("FD", "VSS"), model, x, y, flip_y=True)


def _notch(cap, room):
    """Corner of the photodiode's room that FD's capacitor takes, as (width, height)."""
    (_, diff), = cap.diffs
    poly_clear = tech.rule("licon.poly_diff_space") - tech.rule("licon.poly_enclosure")
    left = snap_down(min(diff[0] - tech.rule("diff.space"), cap.extent[0] - poly_clear))
    top = snap_up(max(diff[3] + tech.rule("diff.space"), cap.extent[3] + poly_clear))
    return round(room[2] - left, 6), round(top - room[1], 6)


def floorplan(canvas, sizes, limit=None, diode=None, ground="VSS"):
    """Shared ring on the abutment line, the device band above its bottom side,
    FD's capacitor over the switch pair and the photodiode in the rest.

    diode is the photodiode's (area, perimeter) from the schematic, which
    must be what the room leaves; without it the island is not checked.
    """
    limit = limit if limit is not None else min(box_limit())
    pitch = step(limit)
    # the top and bottom sides carry no met1, so column lines cross them
    ring = guard_ring.draw(canvas, centre=(0.0, 0.0, pitch, pitch), net=ground,
                           sides={"bottom": "li", "top": "li"})
    inner = ring.inner
    space = guard_ring.diode_space()

    # the band's lowest diffusions are the capacitors, one endcap above its edge
    x = snap_up(inner[0] + space)
    y = snap_up(inner[1] + max(tech.rule("ring.extent_space"), space - tech.rule("poly.endcap")))
    band = device_band(canvas, sizes, x, y)
    if band.box[2] > inner[2] - space + 1e-9:
        raise DrawError(f"the device band is {band.width} um wide, the pixel has room for "
                        f"{device_room(limit)} um")

    # photodiode clear of TG's bar (licon.14) and diffusion (hvdifftap.15a)
    tg_top = max(box[3] for _, box in band.parts["RST"].diffs)
    bottom = snap_up(max(band.box[3] + tech.rule("licon.poly_diff_space")
                         - tech.rule("licon.poly_enclosure"),
                         tg_top + tech.rule("diff.space")))
    left, right, top = inner[0] + space, inner[2] - space, inner[3] - space
    room = (round(left, 6), bottom, round(right, 6), round(top, 6))
    if top - bottom < tech.rule("diff.width"):
        raise DrawError("the device band leaves no room for the photodiode")

    # FD's capacitor in the room's lower right, over the switch pair's FD strip;
    # the bars face each other a row space apart, as the band's rows do
    cap = _fd_cap(canvas, sizes["CFD"], room[2], round(band.box[3] + row_space(), 6))
    notch = _notch(cap, room)
    width, height = round(room[2] - room[0], 6), round(room[3] - room[1], 6)
    drawn = photodiode.size(width, height, notch)
    if diode is not None and any(abs(a - b) > 1e-6 for a, b in zip(diode, drawn)):
        raise DrawError(f"the schematic's photodiode (area {diode[0]:g} um2, perimeter "
                        f"{diode[1]:g} um) is not the island that the room leaves "
                        f"(area {drawn[0]:g} um2, perimeter {drawn[1]:g} um)")
    contact = round(_pd_column(band)[0] - room[0], 6)
    found = photodiode.draw(canvas, width, height, "PD", room[0], bottom, contact=contact,
                            notch=notch)
    return Floorplan(pitch, ring, band, found, room, cap, notch)


# ============================================================================
# Routing
# ============================================================================

def _mid(low, high):
    return snap((low + high) / 2)


def _line_width():
    """Row lines as wide as a via's met2 pad across them."""
    return round(tech.rule("via.size") + 2 * tech.rule("met2.via_enclosure"), 6)


def _row_line(canvas, pitch, net, y):
    half = _line_width() / 2
    box = canvas.box("met2", 0.0, y - half, pitch, y + half)
    canvas.pin("met2", net, *box)
    return box


def route(canvas, plan, names=None):
    """Wire the band, the photodiode and the ring, and draw the row and column lines.

    Row lines run on met2 across the band and column lines on met1, both
    edge to edge, so abutted pixels join them. The photodiode stays clear
    of metal.
    """
    names = names or {port: port for port in PORTS}
    parts = plan.band.parts
    caps, sf1, sf2, switches, pair = (parts[role] for role in ("C", "SF1", "SF2", "S1", "RST"))
    pitch = plan.pitch
    li_width, li_space = tech.rule("li.width"), tech.rule("li.space")
    line = _line_width()
    line_space = round(line + tech.rule("met2.space"), 6)
    # met1 jumpers as wide as the pads that they join, so no notch is left
    jumper = round(tech.rule("via.size") + 2 * tech.rule("met1.via_enclosure"), 6)
    strap = round(tech.rule("mcon.size") + 2 * tech.rule("met1.mcon_enclosure"), 6)

    # substrate: capacitor strips onto the ring, PC's source onto the nearest strip
    strips = caps.boxes("VSS")
    for strip in strips:
        guard_ring.connect_down(canvas, plan.ring, strip)
    source = sf1.port("VSS")
    nearest = max(strips, key=lambda box: box[2])
    canvas.box("li", nearest[0], source[3] - li_width, source[2], source[3])

    # storage nodes on li
    n1, n2 = switches.port("N1"), switches.port("N2")
    canvas.box("li", n1[0], caps.port("N1")[1], n1[2], n1[1])
    gate = caps.port("N2")
    canvas.box("li", n2[0], gate[1], n2[2], n2[1])
    # the track keeps to the taller capacitor's gate, above the follower strips
    level = max(gate[3], caps.port("N1")[3])
    follower = sf2.port("N2")
    track = canvas.box("li", n2[0], level, follower[2], level + li_width)
    if track[3] + li_space > pair.port("RST")[1] + 1e-9:
        raise DrawError("no li track for N2 under the RST bar")
    canvas.box("li", follower[2] - li_width, follower[1], follower[2], track[3])
    canvas.label("li_label", "N1", *_centre(n1))
    canvas.label("li_label", "N2", *_centre(n2))
    canvas.label("li_label", "Y", *_centre(sf2.port("Y")))

    # photodiode onto TG's source
    column = _pd_column(plan.band)
    pad = plan.photodiode.port("PD")
    canvas.box("li", column[0], column[1] - li_width, pair.port("PD")[2], column[1])
    canvas.box("li", column[0], column[1] - li_width, column[2], pad[1] + li_width)
    li_pin(canvas, names["PD"], (column[0], column[1], column[2], pad[1]))

    # row lines: PC and SEL under the followers, RST, S2, S1 and TG over the switches
    pc, sel = sf1.port("PC"), sf2.port("SEL")
    y_pc = _mid(pc[1], pc[3])
    y_sel = round(y_pc + line_space, 6)
    y_vdd = round(y_sel + line_space, 6)
    y_rst = _mid(pair.port("RST")[1], pair.port("RST")[3])
    y_s2 = round(y_rst + line_space, 6)
    s1, s2, tg = switches.port("S1"), switches.port("S2"), pair.port("TG")
    y_s1 = _mid(s1[1], s1[3])
    y_tg = _mid(tg[1], tg[3])
    if y_s1 - y_s2 < line_space - 1e-9:
        raise DrawError("the S1 and S2 lines overlap")
    for net, y in (("PC", y_pc), ("SEL", y_sel), ("VDD", y_vdd), ("RST", y_rst),
                   ("S2", y_s2), ("S1", y_s1), ("TG", y_tg)):
        _row_line(canvas, pitch, names[net], y)

    stack(canvas, _mid(pc[0], pc[2]), y_pc, "li", "met2")
    x = _mid(sel[0], sel[2])
    stack(canvas, x, y_pc, "li", "met1", along="y")
    wire(canvas, "met1", [(x, y_pc), (x, y_sel)], jumper)
    stack(canvas, x, y_sel, "met1", "met2", along="y", top_along="x")
    stack(canvas, _mid(*pair.port("RST")[0::2]), y_rst, "li", "met2")
    x = _mid(s2[0], s2[2])
    stack(canvas, x, y_s1, "li", "met1", along="y")
    wire(canvas, "met1", [(x, y_s1), (x, y_s2)], jumper)
    stack(canvas, x, y_s2, "met1", "met2", along="y", top_along="x")
    stack(canvas, _mid(s1[0], s1[2]), y_s1, "li", "met2", along="y", top_along="x")
    stack(canvas, _mid(tg[0], tg[2]), y_tg, "li", "met2")

    # VDD: the followers' shared strip, and RST's drain down to the line
    supply = sf1.port("VDD")
    stack(canvas, _mid(supply[0], supply[2]), y_vdd, "li", "met2", along="y", top_along="x")
    drain = pair.port("VDD")
    x, y = _centre(drain)
    stack(canvas, x, y, "li", "met1", along="y")
    wire(canvas, "met1", [(x, y), (x, y_vdd)], jumper)
    stack(canvas, x, y_vdd, "met1", "met2", along="y", top_along="x")

    # X: met2 between the rows, from M_S1's drain to the SF1 and PC strip
    y_x = _mid(y_vdd, y_rst)
    start, end = switches.port("X"), sf1.port("X")
    x_start, y_start = _centre(start)
    x_end = _mid(end[0], end[2])
    y_end = snap(end[3] - tech.rule("mcon.size") / 2 - tech.rule("met1.mcon_enclosure_end"))
    stack(canvas, x_start, y_start, "li", "met1", along="y")
    wire(canvas, "met1", [(x_start, y_start), (x_start, y_x)], jumper)
    stack(canvas, x_end, y_end, "li", "met1", along="y")
    wire(canvas, "met1", [(x_end, y_end), (x_end, y_x)], jumper)
    stack(canvas, x_start, y_x, "met1", "met2", along="y", top_along="x")
    stack(canvas, x_end, y_x, "met1", "met2", along="y", top_along="x")
    wire(canvas, "met2", [(x_start, y_x), (x_end, y_x)], line)
    canvas.label("met2_label", "X", _mid(x_start, x_end), y_x)

    # FD: SF1's gate over to the switch pair's shared strip
    gate, shared = sf1.port("FD"), pair.port("FD")
    x_gate, y_gate = _centre(gate)
    x_shared = _mid(shared[0], shared[2])
    y_shared = snap(shared[1] + tech.rule("mcon.size") / 2 + tech.rule("met1.mcon_enclosure_end"))
    stack(canvas, x_gate, y_gate, "li", "met1", along="y")
    stack(canvas, x_shared, y_shared, "li", "met1", along="y")
    wire(canvas, "met1", [(x_gate, y_gate), (x_gate, y_x), (x_shared, y_x),
                          (x_shared, y_shared)], strap)
    canvas.label("met1_label", "FD", _mid(x_gate, x_shared), y_x)

    # FD's capacitor: its bar onto the FD wire, its plate strips onto the ring
    cap = plan.fd_cap
    bar = cap.port("FD")
    x_bar = snap(min(x_shared, bar[2] - tech.rule("mcon.size") / 2))
    y_bar = _mid(bar[1], bar[3])
    stack(canvas, x_bar, y_bar, "li", "met1")
    wire(canvas, "met1", [(x_shared, y_shared), (x_shared, y_bar), (x_bar, y_bar)], strap)
    plates = sorted(cap.boxes("VSS"))
    top = max(plate[3] for plate in plates)
    canvas.box("li", plates[0][0], top - li_width, plates[-1][2], top)
    side = plan.ring.band("li", "right")
    canvas.box("li", plates[-1][0], top - li_width, side[0], top)

    # COL: met1 line inside the ring's right side, fed from SEL's source
    column_width = 2 * tech.rule("met1.width")
    x_col = round(plan.ring.centre[2] - tech.rule("licon.size") / 2
                  - tech.rule("met1.mcon_enclosure") - tech.rule("met1.space")
                  - column_width / 2, 6)
    x_col = snap_down(x_col)
    col = canvas.box("met1", x_col - column_width / 2, 0.0, x_col + column_width / 2, pitch)
    canvas.pin("met1", names["COL"], *col)
    source = sf2.port("COL")
    x = _mid(source[0], source[2])
    y = snap(source[3] - tech.rule("mcon.size") / 2)
    stack(canvas, x, y, "li", "met1")
    wire(canvas, "met1", [(x, y), (x_col, y)], strap)


def _centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


# ============================================================================
# Cell
# ============================================================================

def pixel(layout, name, sizes, diode, limit=None, ports=PORTS):
    """The routed pixel; sizes as for device_band, diode the schematic's
    (area, perimeter), ports the schematic's names in the order of PORTS."""
    if len(ports) != len(PORTS):
        raise DrawError(f"the pixel has {len(PORTS)} ports ({' '.join(PORTS)}), got {len(ports)}")
    names = dict(zip(PORTS, ports))
    canvas = Canvas(layout, name)
    plan = floorplan(canvas, sizes, limit, diode, names["VSS"])
    route(canvas, plan, names)
    return canvas


def arch_sizes():
    """Sizes of the pixel schematic, for floorplan tests."""
    nfet = "sky130_fd_pr__nfet_g5v0d10v5"
    return {
        "RST": (nfet, 0.42, 6.0), "TG": (nfet, 0.42, 6.0),
        "SF1": (nfet, 1.5, 0.6), "PC": (nfet, 0.42, 2.0),
        "S1": (nfet, 0.42, 2.75), "S2": (nfet, 0.42, 2.75),
        "SF2": (nfet, 1.5, 0.6), "SEL": (nfet, 1.0, 0.5),
        "C1": (nfet, 3.0, 3.0), "C2": (nfet, 3.0, 3.0), "CFD": (nfet, 2.0, 3.0),
    }

# ----------------------------------------------------------------------------
# test_composition.py   ring-less parts, shared rings, block clean-up
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from licop import build, draw, tech
from licop.draw import DrawError
from licop.primitives import fingers, guard_ring, moscap, photodiode, series_pair
from licop.primitives.part import Part

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

ORIGIN = (5.0, 3.0)
FLIPS = [(False, False), (True, False), (False, True), (True, True)]


def um(box):
    return tuple(round(value * draw.DBU, 6) for value in (box.left, box.bottom, box.right, box.top))


def dbu(box):
    return db.Box(*[draw.on_grid(value) for value in box])


def drawn(canvas, layer):
    """Every shape of a layer as drawn in the cell, in um."""
    return [um(shape.bbox()) for shape in canvas.cell.shapes(canvas.layer(layer)).each()]


def mirrored(box, flip_x, flip_y):
    x0, y0 = ORIGIN
    x1, y1, x2, y2 = box
    if flip_x:
        x1, x2 = round(2 * x0 - x2, 6), round(2 * x0 - x1, 6)
    if flip_y:
        y1, y2 = round(2 * y0 - y2, 6), round(2 * y0 - y1, 6)
    return (x1, y1, x2, y2)


def mirror_trans(flip_x, flip_y):
    x0, y0 = (draw.on_grid(value) for value in ORIGIN)
    if flip_x and flip_y:
        return db.Trans(2, False, 2 * x0, 2 * y0)
    if flip_x:
        return db.Trans(2, True, 2 * x0, 0)
    if flip_y:
        return db.Trans(0, True, 0, 2 * y0)
    return db.Trans()


# ============================================================================
# Ring-less parts at an origin, mirrored
# ============================================================================

PARTS = {
    "moscap":      lambda canvas, **place: moscap.draw(canvas, 3.0, 3.0, **place),
    "series_pair": lambda canvas, **place: series_pair.draw(
        canvas, (NFET, 1.5, 0.6), (NFET, 0.42, 2.0), **place),
    "fingers":     lambda canvas, **place: fingers.draw(canvas, PFET, 1.0, 0.5, 2, **place),
    "nmos":        lambda canvas, **place: guard_ring.nmos(canvas, NFET, 1.0, 0.5, **place),
    "photodiode":  lambda canvas, **place: photodiode.draw(canvas, 2.0, 1.5, **place),
}


@pytest.mark.parametrize("flip_x, flip_y", FLIPS)
@pytest.mark.parametrize("name", sorted(PARTS))
def test_ports_lie_on_the_drawn_shapes(layout, name, flip_x, flip_y):
    canvas = draw.Canvas(layout, "flipped")
    part = PARTS[name](canvas, x=ORIGIN[0], y=ORIGIN[1], flip_x=flip_x, flip_y=flip_y)
    assert part.ports
    for net, boxes in part.ports.items():
        for layer, box in boxes:
            assert box in drawn(canvas, layer), f"{name}: {net} on {layer} at {box}"
    for _, box in part.diffs:
        assert box in drawn(canvas, "diff")


@pytest.mark.parametrize("flip_x, flip_y", FLIPS[1:])
@pytest.mark.parametrize("name", sorted(PARTS))
def test_mirrored_part_is_the_mirror_image(layout, name, flip_x, flip_y):
    plain = draw.Canvas(layout, "plain")
    reference = PARTS[name](plain, x=ORIGIN[0], y=ORIGIN[1])
    canvas = draw.Canvas(layout, "flipped")
    part = PARTS[name](canvas, x=ORIGIN[0], y=ORIGIN[1], flip_x=flip_x, flip_y=flip_y)

    expected = {net: [(layer, mirrored(box, flip_x, flip_y)) for layer, box in boxes]
                for net, boxes in reference.ports.items()}
    assert part.ports == expected
    assert part.extent == mirrored(reference.extent, flip_x, flip_y)
    trans = mirror_trans(flip_x, flip_y)
    for layer in ("diff", "poly", "licon", "li", "met1"):
        assert (canvas.region(layer) ^ plain.region(layer).transformed(trans)).is_empty(), layer


# ============================================================================
# Two parts at the minimum diffusion spacing
# ============================================================================

SPACE = tech.rule("diff.space")
GAPS = [
    ("nsdm",  tech.rule("sdm.space"),   tech.rule("sdm.width")),
    ("hvi",   tech.rule("hvi.space"),   tech.rule("hvi.width")),
    ("hvntm", tech.rule("hvntm.space"), tech.rule("hvntm.width")),
]


def right_edge(part):
    return max(box[2] for _, box in part.diffs)


def caps_in_one_canvas(layout):
    top = draw.Canvas(layout, "block")
    moscap.pair(top, 3.0, 3.0)
    return top


def caps_as_instances(layout):
    top = draw.Canvas(layout, "block")
    unit = draw.Canvas(layout, "unit")
    part = moscap.draw(unit, 3.0, 3.0)
    top.place(unit)
    top.place(unit, right_edge(part) + SPACE)
    return top


def pairs_in_one_canvas(layout):
    top = draw.Canvas(layout, "block")
    first = series_pair.draw(top, (NFET, 1.5, 0.6), (NFET, 0.42, 2.0))
    series_pair.draw(top, (NFET, 1.5, 0.6), (NFET, 0.42, 2.0), x=right_edge(first) + SPACE)
    return top


def pairs_as_instances(layout):
    top = draw.Canvas(layout, "block")
    unit = draw.Canvas(layout, "unit")
    part = series_pair.draw(unit, (NFET, 1.5, 0.6), (NFET, 0.42, 2.0))
    top.place(unit)
    top.place(unit, right_edge(part) + SPACE)
    return top


@pytest.mark.parametrize("layer, space, width", GAPS)
@pytest.mark.parametrize("block", [caps_in_one_canvas, caps_as_instances,
                                   pairs_in_one_canvas, pairs_as_instances])
def test_clean_closes_the_gap_between_parts(layout, block, layer, space, width):
    top = block(layout)
    before = top.region("diff").merged()
    assert before.space_check(draw.on_grid(SPACE)).is_empty()
    assert not before.space_check(draw.on_grid(SPACE + tech.GRID)).is_empty()

    build.clean(top)
    region = top.region(layer).merged()
    assert region.count() == 1
    assert region.space_check(draw.on_grid(space)).is_empty()
    assert region.width_check(draw.on_grid(width)).is_empty()


def test_clean_keeps_the_tip_implant_off_a_tap_between_parts(canvas):
    left = guard_ring.nmos(canvas, NFET, 1.0, 0.5)
    guard_ring.nmos(canvas, NFET, 1.0, 0.5, x=right_edge(left) + 1.0)

    # a p+ tap in the middle of the gap, inside the span that the fill would cover
    middle = right_edge(left) + 0.5
    tap = canvas.box("tap", middle - 0.085, 0.0, middle + 0.085, 0.5)
    sdm = tech.rule("sdm.diff_enclosure")
    canvas.box("psdm", tap[0] - sdm, tap[1] - sdm, tap[2] + sdm, tap[3] + sdm)

    build.clean(canvas)
    clearance = draw.on_grid(tech.rule("hvntm.ptap_space"))
    keep_out = db.Region(dbu(tap)).sized(clearance)
    hvntm = canvas.region("hvntm").merged()
    assert (hvntm & keep_out).is_empty()
    assert (canvas.region("nsdm") & canvas.region("psdm")).is_empty()

    # above the tap the gap is still closed
    above = db.Region(db.Box(draw.on_grid(middle) - 5, 900, draw.on_grid(middle) + 5, 1000))
    assert (above - hvntm).is_empty()


@pytest.mark.parametrize("name", sorted(build.BUILDERS))
def test_clean_fill_stays_out_of_every_keep_out(layout, name):
    top = build.BUILDERS[name](layout, name)
    build.clean(top)

    def grown(first, second, rule):
        return (top.region(first) & top.region(second)).sized(draw.on_grid(tech.rule(rule)))

    assert (top.region("nsdm") & top.region("psdm")).is_empty()
    assert (top.region("hvntm") & grown("tap", "psdm", "hvntm.ptap_space")).is_empty()
    assert (top.region("hvntm") & grown("diff", "psdm", "hvntm.ptap_space")).is_empty()
    assert (top.region("nwell") & grown("tap", "psdm", "nwell.ptap_space")).is_empty()
    assert (top.region("nwell") & grown("diff", "nsdm", "nwell.ndiff_space")).is_empty()


# ============================================================================
# Ring clearances
# ============================================================================

DIFF = ("n", (0.0, 0.0, 2.0, 1.0))
EXTENT = (0.5, -1.0, 1.5, 1.2)
DIODE = ("diode", (3.0, 0.0, 5.0, 1.0))
METAL = (1.0, 2.0, 2.0, 2.5)


def test_diode_and_met1_spaces_by_hand():
    # (1.07 - 0.17) / 2 across a shared ring, m1.2 to the ring's met1 band
    assert guard_ring.diode_space() == pytest.approx(0.45)
    assert guard_ring.met1_space() == pytest.approx(0.17)


# each side is set by one kind of box, so the ring clears each by exactly its rule
@pytest.mark.parametrize("order", [0, 1])
def test_around_clears_each_part_by_its_rule(order):
    parts = [Part(diffs=[DIFF], extent=EXTENT), Part(diffs=[DIODE])]
    if order:
        parts.reverse()
    inner = guard_ring.around(parts, metal=[METAL])
    assert inner == pytest.approx((
        DIFF[1][0] - tech.rule("ring.diff_space"),
        EXTENT[1] - tech.rule("ring.extent_space"),
        DIODE[1][2] + guard_ring.diode_space(),
        METAL[3] + guard_ring.met1_space(),
    ))


# one grid step further out on a box moves exactly its side
@pytest.mark.parametrize("side, parts, metal", [
    (0, [Part(diffs=[("n", (-0.005, 0.0, 2.0, 1.0))], extent=EXTENT), Part(diffs=[DIODE])],
     [METAL]),
    (1, [Part(diffs=[DIFF], extent=(0.5, -1.005, 1.5, 1.2)), Part(diffs=[DIODE])], [METAL]),
    (2, [Part(diffs=[DIFF], extent=EXTENT), Part(diffs=[("diode", (3.0, 0.0, 5.005, 1.0))])],
     [METAL]),
    (3, [Part(diffs=[DIFF], extent=EXTENT), Part(diffs=[DIODE])], [(1.0, 2.0, 2.0, 2.505)]),
])
def test_around_moves_with_the_box_that_sets_it(side, parts, metal):
    base = guard_ring.around([Part(diffs=[DIFF], extent=EXTENT), Part(diffs=[DIODE])],
                             metal=[METAL])
    moved = guard_ring.around(parts, metal=metal)
    outward = -tech.GRID if side < 2 else tech.GRID
    expected = list(base)
    expected[side] += outward
    assert moved == pytest.approx(tuple(expected))


@pytest.mark.parametrize("kind, space", [("p", tech.rule("nwell.ptap_space")), ("n", None)])
def test_around_clears_a_well_from_a_p_ring_only(kind, space):
    well = (-1.0, -1.0, 3.0, 2.0)
    inner = guard_ring.around([Part(diffs=[("p", DIFF[1])], wells=[well])], kind=kind)
    if space is None:
        assert inner[0] == pytest.approx(DIFF[1][0] - tech.rule("ring.diff_space"))
    else:
        assert inner[0] == pytest.approx(well[0] - space)


def test_around_fails_on_an_empty_list():
    with pytest.raises(DrawError, match="at least one part"):
        guard_ring.around([], metal=[METAL])


def test_drawn_ring_keeps_its_spaces(canvas):
    device = guard_ring.nmos(canvas, NFET, 1.0, 0.5)
    diode = photodiode.draw(canvas, 2.0, 1.5, x=right_edge(device) + 1.0)
    pins = [draw.li_pin(canvas, net, device.port(net)) for net in ("D", "G", "S")]
    guard_ring.enclose(canvas, [device, diode], net="VSS", metal=pins)

    tap = canvas.region("tap").merged()
    nmos_diff = db.Region(dbu(device.diffs[0][1]))
    island = db.Region(dbu(diode.diffs[0][1]))
    assert tap.separation_check(nmos_diff, draw.on_grid(tech.rule("ring.diff_space"))).is_empty()
    assert tap.separation_check(island, draw.on_grid(guard_ring.diode_space())).is_empty()
    extent = db.Region(dbu(device.extent))
    assert tap.separation_check(extent, draw.on_grid(tech.rule("ring.extent_space"))).is_empty()
    met1 = canvas.region("met1").merged()
    assert met1.space_check(draw.on_grid(tech.rule("met1.space"))).is_empty()


# ============================================================================
# Ring by its centre line
# ============================================================================

STEP = 14.6


def band(ring, side):
    """Tap of one side, corners included on the horizontal sides."""
    ox1, oy1, ox2, oy2 = ring.outer
    x1, y1, x2, y2 = ring.inner
    return {"bottom": (ox1, oy1, ox2, y1), "top": (ox1, y2, ox2, oy2),
            "left": (ox1, y1, x1, y2), "right": (x2, y1, ox2, y2)}[side]


def test_ring_tap_is_centred_on_its_line(canvas):
    centre = (0.0, 0.0, STEP, STEP)
    ring = guard_ring.draw(canvas, centre=centre)
    assert ring.centre == pytest.approx(centre)
    for index in range(4):
        assert ring.outer[index] + ring.inner[index] == pytest.approx(2 * centre[index])
    assert ring.li["right"][0] + ring.li["right"][2] == pytest.approx(2 * STEP)
    assert ring.met1["top"][1] + ring.met1["top"][3] == pytest.approx(2 * STEP)


def test_abutted_rings_share_their_tap(layout):
    left_canvas = draw.Canvas(layout, "left")
    right_canvas = draw.Canvas(layout, "right")
    left = guard_ring.draw(left_canvas, centre=(0.0, 0.0, STEP, STEP))
    right = guard_ring.draw(right_canvas, centre=(STEP, 0.0, 2 * STEP, STEP))
    assert band(left, "right") == pytest.approx(band(right, "left"))

    shared = left_canvas.region("tap") & right_canvas.region("tap")
    line = db.Region(db.Box(draw.on_grid(left.inner[2]), draw.on_grid(left.outer[1]),
                            draw.on_grid(left.outer[2]), draw.on_grid(left.outer[3])))
    assert (shared ^ line).is_empty()
    assert (right_canvas.region("li") & left_canvas.region("li")).area() > 0


@pytest.mark.parametrize("where", [{}, {"inner": (0.0, 0.0, 2.0, 2.0),
                                        "centre": (0.0, 0.0, 2.0, 2.0)}])
def test_ring_needs_exactly_one_of_inner_and_centre(canvas, where):
    with pytest.raises(DrawError, match="either its inner edge or its centre line"):
        guard_ring.draw(canvas, **where)


def test_ring_by_centre_below_minimum_inside_fails(canvas):
    width = tech.rule("ring.width")
    guard_ring.draw(canvas, centre=(0.0, 0.0, 1.0 + width, 1.0 + width))
    with pytest.raises(DrawError, match="at least 1 um inside"):
        guard_ring.draw(canvas, centre=(0.0, 0.0, 0.995 + width, 1.0 + width))


# ============================================================================
# Ring sides
# ============================================================================

def run(ring, side):
    """A side's tap between the bands of the two sides across it.

    The met1 bands are wider than the tap, so the sides across reach a little
    way along this one. A block runs its li or met1 across the rest.
    """
    x1, y1, x2, y2 = band(ring, side)
    across = ("left", "right") if side in ("bottom", "top") else ("bottom", "top")
    low, high = (ring.met1[other] or ring.li[other] for other in across)
    if side in ("bottom", "top"):
        x1, x2 = low[2], high[0]
    else:
        y1, y2 = low[3], high[1]
    return db.Region(dbu((x1, y1, x2, y2)))


@pytest.mark.parametrize("side", guard_ring.SIDES)
def test_side_at_tap_carries_nothing_above_the_tap(canvas, side):
    ring = guard_ring.draw(canvas, (0.0, 0.0, 3.0, 2.0), sides={side: "tap"})
    for layer in ("licon", "li", "mcon", "met1"):
        assert (canvas.region(layer) & run(ring, side)).is_empty(), layer
    assert ring.li[side] is None and ring.met1[side] is None
    with pytest.raises(DrawError, match=f"{side} side carries no li"):
        ring.band("li", side)


@pytest.mark.parametrize("side", guard_ring.SIDES)
def test_side_at_li_carries_no_met1(canvas, side):
    ring = guard_ring.draw(canvas, (0.0, 0.0, 3.0, 2.0), sides={side: "li"})
    for layer in ("licon", "li"):
        assert not (canvas.region(layer) & run(ring, side)).is_empty(), layer
    for layer in ("mcon", "met1"):
        assert (canvas.region(layer) & run(ring, side)).is_empty(), layer
    assert ring.band("li", side) == ring.li[side]
    with pytest.raises(DrawError, match=f"{side} side carries no met1"):
        ring.band("met1", side)


@pytest.mark.parametrize("sides, message", [
    ({"middle": "li"}, "ring side 'middle'"),
    ({"Bottom": "li"}, "ring side 'Bottom'"),
    ({"bottom": "met2"}, "ring side level 'met2'"),
    ({"bottom": None}, "ring side level None"),
])
def test_unknown_side_or_level_fails(canvas, sides, message):
    with pytest.raises(DrawError, match=message):
        guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), sides=sides)


def test_label_needs_a_met1_side(canvas):
    no_met1 = {side: "li" for side in guard_ring.SIDES}
    guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), sides=no_met1)
    with pytest.raises(DrawError, match="no met1 to label VSS"):
        guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), net="VSS", sides=no_met1)

    # one side of met1 is enough
    guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), net="VSS", sides={**no_met1, "left": "met1"})
    texts = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("met1_label")).each()]
    assert texts == ["VSS"]


# either order of widths, and equal widths
@pytest.mark.parametrize("first, second", [
    ((NFET, 1.5, 0.6), (NFET, 0.42, 2.0)),
    ((NFET, 0.42, 2.0), (NFET, 1.5, 0.6)),
    ((NFET, 0.42, 0.5), (NFET, 0.42, 5.0)),
])
def test_series_pair_length_is_the_drawn_diffusion(canvas, first, second):
    part = series_pair.draw(canvas, first, second)
    left = min(box[0] for _, box in part.diffs)
    right = max(box[2] for _, box in part.diffs)
    assert series_pair.length(first, second) == pytest.approx(right - left)


def test_series_pair_length_by_hand():
    # three 0.29 um strips, gates of 0.6 and 2 um, the 0.075 um jog (poly.4)
    assert series_pair.length((NFET, 1.5, 0.6), (NFET, 0.42, 2.0)) == pytest.approx(
        3 * 0.29 + 0.6 + 2.0 + 0.075)

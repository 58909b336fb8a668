# ----------------------------------------------------------------------------
# test_generators.py   primitive generators and cell builders
# ----------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from licop import build, draw, schematic, tech
from licop.draw import DrawError
from licop.primitives import (fingers, guard_ring, kinds, mos, moscap, photodiode, series_pair,
                              strap)
from licop.primitives.part import Part
from licop.schematic import SchematicError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

CELLS = schematic.CELLS
# primitives only; the pixel has its own tests
NAMES = sorted(name for name in build.BUILDERS if name.startswith("prim_"))


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def dbu(box):
    return db.Region(db.Box(*[draw.on_grid(value) for value in box]))


# ============================================================================
# MOS size limits
# ============================================================================

def test_mos_minimum_size_passes():
    mos.check_size(NFET, 0.42, 0.5)
    mos.check_size(PFET, 0.42, 0.5, nf=4)
    mos.check_size(NATIVE, 0.42, 0.9)


def test_mos_draws_at_minimum_size(canvas):
    device = mos.draw(canvas, NFET, 0.42, 0.5)
    x1, y1, x2, y2 = device.diff
    assert round(y2 - y1, 6) == 0.42
    assert [round(gate[2] - gate[0], 6) for gate in device.gates] == [0.5]


@pytest.mark.parametrize("w, l, message", [
    (0.415, 0.5, rf"^w = 0\.415 um .*minimum width of {NFET}"),
    (0.42, 0.495, rf"^l = 0\.495 um .*minimum length of {NFET}"),
])
def test_mos_size_below_minimum_fails(canvas, w, l, message):
    with pytest.raises(DrawError, match=message):
        mos.check_size(NFET, w, l)
    with pytest.raises(DrawError, match=message):
        mos.draw(canvas, NFET, w, l)


def test_native_length_below_minimum_fails():
    with pytest.raises(DrawError, match="minimum length"):
        mos.check_size(NATIVE, 0.42, 0.895)


@pytest.mark.parametrize("w, l, name", [(0.4225, 0.5, "w"), (0.42, 0.5025, "l")])
def test_mos_off_grid_size_fails(canvas, w, l, name):
    with pytest.raises(DrawError, match=f"^{name} = .* off the"):
        mos.check_size(NFET, w, l)
    with pytest.raises(DrawError, match=f"^{name} = .* off the"):
        mos.draw(canvas, NFET, w, l)


def test_mos_unknown_device_fails(canvas):
    with pytest.raises(ValueError, match="nokit_nfet"):
        mos.check_size("nokit_nfet", 1.0, 1.0)
    with pytest.raises(ValueError, match="nokit_nfet"):
        mos.draw(canvas, "nokit_nfet", 1.0, 1.0)


@pytest.mark.parametrize("nf", [0, -1, 1.5, 2.0, "2", None])
def test_mos_bad_finger_count_fails(canvas, nf):
    with pytest.raises(DrawError, match="nf = .* whole number of fingers"):
        mos.check_size(NFET, 1.0, 0.5, nf)
    with pytest.raises(DrawError, match="nf = .* whole number of fingers"):
        mos.draw(canvas, NFET, 1.0, 0.5, nf=nf)


def test_mos_gate_side_fails(canvas):
    with pytest.raises(DrawError, match="gate_side = 'left'"):
        mos.draw(canvas, NFET, 1.0, 0.5, gate_side="left")


def test_mos_bottom_gate_mirrors(layout):
    top = mos.draw(draw.Canvas(layout, "up"), NFET, 1.0, 0.5)
    bottom = mos.draw(draw.Canvas(layout, "down"), NFET, 1.0, 0.5, gate_side="bottom")
    assert top.diff == bottom.diff
    assert bottom.bar[3] < bottom.diff[1]
    assert top.bar[1] > top.diff[3]
    assert round(top.extent[3] - top.diff[3], 6) == round(bottom.diff[1] - bottom.extent[1], 6)


def test_mos_off_grid_origin_fails(canvas):
    with pytest.raises(DrawError):
        mos.draw(canvas, NFET, 0.425, 0.5, x=0.0025, y=0.0025)


def test_native_device_gets_lvtn_over_its_gates(canvas):
    mos.draw(canvas, NATIVE, 1.0, 0.9)
    gates = region(canvas, "poly") & region(canvas, "diff")
    assert not gates.is_empty()
    assert (gates - region(canvas, "lvtn")).is_empty()


# the bar's licons keep licon.14 to n+ diffusion, licon.9 with psdm.5a to p+
@pytest.mark.parametrize("device, gap, licon_space", [(NFET, 0.14, 0.19), (PFET, 0.185, 0.235)])
@pytest.mark.parametrize("gate_side", ["top", "bottom"])
def test_mos_bar_sits_its_gap_from_the_diffusion(canvas, device, gap, licon_space, gate_side):
    transistor = mos.draw(canvas, device, 1.0, 0.5, gate_side=gate_side)
    assert mos.bar_gap(transistor.kind) == pytest.approx(gap)
    x1, y1, x2, y2 = transistor.diff
    bar = transistor.bar
    assert max(bar[1] - y2, y1 - bar[3]) == pytest.approx(gap)
    assert bar[3] - bar[1] == pytest.approx(tech.rule("mos.bar_width"))

    bar_licons = region(canvas, "licon") & dbu(bar)
    assert bar_licons.count() == 1
    diff = region(canvas, "diff")
    assert diff.separation_check(bar_licons, draw.on_grid(licon_space)).is_empty()
    assert not diff.separation_check(bar_licons, draw.on_grid(licon_space) + 5).is_empty()


@pytest.mark.parametrize("nf, gate_side", [(1, "top"), (2, "bottom")])
def test_pmos_lies_in_its_own_well(canvas, nf, gate_side):
    transistor = mos.draw(canvas, PFET, 1.0, 0.5, nf=nf, gate_side=gate_side)
    enclosure = tech.rule("nwell.pdiff_enclosure")
    assert enclosure == 0.33
    x1, y1, x2, y2 = transistor.diff
    assert transistor.well == pytest.approx(
        (x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure))

    diff, well = region(canvas, "diff"), region(canvas, "nwell")
    grown = draw.on_grid(enclosure)
    assert (diff.sized(grown) - well).is_empty()
    assert not (diff.sized(grown + 5) - well).is_empty()
    assert (well - region(canvas, "hvi")).is_empty()


def test_nmos_draws_no_well(canvas):
    transistor = mos.draw(canvas, NFET, 1.0, 0.5)
    assert transistor.well is None
    assert region(canvas, "nwell").is_empty()


# ============================================================================
# Junctions
# ============================================================================

# one SD strip is 0.29 um by w, its perimeter 2 * (w + 0.29)
@pytest.mark.parametrize("w, nf, expected", [
    (1.0,  1, {"as": 0.29,   "ad": 0.29,   "ps": 2.58,  "pd": 2.58}),
    (1.0,  4, {"as": 0.87,   "ad": 0.58,   "ps": 7.74,  "pd": 5.16}),
    (0.42, 1, {"as": 0.1218, "ad": 0.1218, "ps": 1.42,  "pd": 1.42}),
    (3.0,  4, {"as": 2.61,   "ad": 1.74,   "ps": 19.74, "pd": 13.16}),
])
def test_junctions_by_hand(w, nf, expected):
    assert mos.junctions(w, 0.5, nf) == pytest.approx(expected)


@pytest.mark.parametrize("nf", [1, 2, 4])
def test_junctions_match_drawn_diffusion(canvas, nf):
    w, l = 1.5, 0.6
    mos.draw(canvas, NFET, w, l, nf=nf)
    bare = region(canvas, "diff") - region(canvas, "poly")
    junction = mos.junctions(w, l, nf)
    assert bare.area() * draw.DBU ** 2 == pytest.approx(junction["as"] + junction["ad"])
    assert bare.count() == nf + 1


def test_junctions_reject_a_bad_size():
    with pytest.raises(DrawError):
        mos.junctions(0.415, 0.5, 1)
    with pytest.raises(DrawError):
        mos.junctions(1.0, 0.5, 0)


@pytest.mark.parametrize("name", ["prim_guard_ring", "prim_moscap"])
def test_single_device_cells_match_junctions(name):
    device = schematic.load(name).device("XM1")
    expected = mos.junctions(device.size("w"), device.size("l"), 1)
    for key, value in expected.items():
        assert device.size(key) == pytest.approx(value)


# ============================================================================
# Guard ring
# ============================================================================

def test_ring_minimum_inside_passes(canvas):
    ring = guard_ring.draw(canvas, (0.0, 0.0, 1.0, 1.0))
    assert ring.inner == (0.0, 0.0, 1.0, 1.0)
    assert ring.outer == pytest.approx((-0.17, -0.17, 1.17, 1.17))
    assert ring.centre == pytest.approx((-0.085, -0.085, 1.085, 1.085))


@pytest.mark.parametrize("inner", [(0.0, 0.0, 0.995, 1.0), (0.0, 0.0, 1.0, 0.995)])
def test_ring_inside_below_minimum_fails(canvas, inner):
    with pytest.raises(DrawError, match="at least 1 um inside"):
        guard_ring.draw(canvas, inner)


def test_ring_minimum_inside_passes_off_origin(canvas):
    guard_ring.draw(canvas, (0.005, 0.005, 1.005, 1.005))


def test_ring_kind_fails(canvas):
    with pytest.raises(DrawError, match="ring kind = 'x'"):
        guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), kind="x")


def test_n_ring_sits_in_nwell(canvas):
    ring = guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), kind="n")
    well = region(canvas, "nwell")
    assert (db.Region(db.Box(*[draw.on_grid(value) for value in ring.outer])) - well).is_empty()
    assert region(canvas, "psdm").is_empty()


def test_ring_labels_its_net(canvas):
    guard_ring.draw(canvas, (0.0, 0.0, 2.0, 2.0), net="VSS")
    texts = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("met1_label")).each()]
    assert texts == ["VSS"]


BIG = (0.0, 0.0, 3.0, 1.0)
TALL = (1.0, -1.0, 2.0, 2.5)
DIFF_SPACE = tech.rule("ring.diff_space")
EXTENT_SPACE = tech.rule("ring.extent_space")


def parts(extent, order=(BIG, TALL)):
    """One part for each diffusion, the first carrying the extent."""
    first, second = order
    return [Part(diffs=[("n", first)], extent=extent), Part(diffs=[("n", second)])]


# the bounds are a min and max over every box, so order must not matter
def test_around_is_the_same_in_either_order():
    extent = (-0.5, -2.0, 3.5, 3.0)
    forward = guard_ring.around(parts(extent, (BIG, TALL)))
    backward = guard_ring.around(parts(extent, (TALL, BIG)))
    assert forward == backward
    assert guard_ring.around(parts(extent)[::-1]) == forward


@pytest.mark.parametrize("order", [(BIG, TALL), (TALL, BIG)])
def test_around_clears_every_box(order):
    extent = (-0.1, -1.1, 3.1, 2.6)
    x1, y1, x2, y2 = guard_ring.around(parts(extent, order))
    for box in order:
        assert x1 <= box[0] - DIFF_SPACE + 1e-9
        assert y1 <= box[1] - DIFF_SPACE + 1e-9
        assert x2 >= box[2] + DIFF_SPACE - 1e-9
        assert y2 >= box[3] + DIFF_SPACE - 1e-9
    assert (x1, y1, x2, y2) == pytest.approx((-0.37, -1.37, 3.37, 2.87))
    for value in (x1, y1, x2, y2):
        draw.on_grid(value)


@pytest.mark.parametrize("order", [(BIG, TALL), (TALL, BIG)])
def test_around_clears_a_larger_extent(order):
    extent = (-1.0, -3.0, 5.0, 4.0)
    inner = guard_ring.around(parts(extent, order))
    assert inner == pytest.approx((-1.185, -3.185, 5.185, 4.185))


def test_around_snaps_outwards():
    part = Part(diffs=[("n", (0.0012, 0.0012, 1.0012, 1.0012))], extent=(0.0, 0.0, 1.0, 1.0))
    assert guard_ring.around([part]) == pytest.approx((-0.37, -0.37, 1.375, 1.375))


def test_around_without_boxes_fails():
    with pytest.raises(DrawError, match="at least one part"):
        guard_ring.around([])
    with pytest.raises(DrawError, match="no diffusion"):
        guard_ring.around([Part()])


def test_guarded_nmos_labels(layout):
    canvas = guard_ring.guarded_nmos(layout, "gn", NFET, 1.0, 0.5)
    texts = sorted(shape.text.string
                   for shape in canvas.cell.shapes(canvas.layer("met1_label")).each())
    assert texts == ["D", "G", "S", "VSS"]


def test_guarded_nmos_wrong_net_count_fails(layout):
    with pytest.raises(DrawError):
        guard_ring.guarded_nmos(layout, "gn", NFET, 1.0, 0.5, nets=("D", "G"))


# ============================================================================
# Finger array
# ============================================================================

def test_fingers_two_pass(layout):
    canvas = fingers.fingers(layout, "f", NFET, 1.0, 0.5, nf=2)
    assert mos.finger_pitch(0.5) == pytest.approx(0.79)
    gates = region(canvas, "poly") & region(canvas, "diff")
    assert gates.count() == 4


@pytest.mark.parametrize("nf", [0, 1, 3, 5, -2])
def test_fingers_odd_or_too_few_fail(layout, nf):
    with pytest.raises(DrawError, match=f"nf = {nf} must be even and at least 2"):
        fingers.fingers(layout, "f", NFET, 1.0, 0.5, nf=nf)


def test_fingers_unknown_device_fails(layout):
    with pytest.raises(ValueError, match="nokit_nfet"):
        fingers.fingers(layout, "f", "nokit_nfet", 1.0, 0.5, nf=2)


def test_pmos_fingers_sit_in_nwell(layout):
    canvas = fingers.fingers(layout, "f", PFET, 1.0, 0.5, nf=2)
    assert (region(canvas, "diff") - region(canvas, "nwell")).is_empty()
    texts = sorted(shape.text.string
                   for shape in canvas.cell.shapes(canvas.layer("met1_label")).each())
    assert texts == ["D", "G", "VDD"]


def test_fingers_wrong_net_count_fails(layout):
    with pytest.raises(DrawError):
        fingers.fingers(layout, "f", NFET, 1.0, 0.5, nf=2, nets=("D", "G", "S"))


# ============================================================================
# Switch pair and SF stack
# ============================================================================

SWITCH = (NFET, 0.42, 6.0)
SWITCH_NETS = ("VDD", "RST", "FD", "TG", "PD")
SF_NETS = ("VDD", "FD", "X", "PC", "VSS")


def test_switch_pair_five_nets_pass(layout):
    canvas = series_pair.matched_cell(layout, "sp", SWITCH, SWITCH, SWITCH_NETS)
    assert (region(canvas, "poly") & region(canvas, "diff")).count() == 2


@pytest.mark.parametrize("nets", [("A", "GA", "COM", "GB"), ("A", "GA", "COM", "GB", "B", "C")])
def test_switch_pair_wrong_net_count_fails(layout, nets):
    with pytest.raises(DrawError, match="needs five nets"):
        series_pair.matched_cell(layout, "sp", SWITCH, SWITCH, nets)


def test_switch_pair_below_minimum_fails(layout):
    small = (NFET, 0.415, 6.0)
    with pytest.raises(DrawError, match=r"^w = 0\.415"):
        series_pair.matched_cell(layout, "sp", small, small, SWITCH_NETS)


# the follower is drawn first, so try the wider device on each side
@pytest.mark.parametrize("follower, sink", [
    ((NFET, 1.5, 0.6), (NFET, 0.42, 2.0)),
    ((NFET, 0.42, 0.6), (NFET, 1.5, 2.0)),
])
def test_sf_stack_ring_encloses_both_devices(layout, follower, sink):
    canvas = series_pair.cell(layout, "sf", follower, sink, SF_NETS, tie="VSS")
    tap = region(canvas, "tap")
    holes = db.Region(tap.bbox()) - tap
    assert holes.count() == 1
    assert (region(canvas, "diff") - tap - holes).is_empty()
    assert (region(canvas, "poly") - holes).is_empty()


def test_sf_stack_wrong_net_count_fails(layout):
    with pytest.raises(DrawError, match="needs five nets"):
        series_pair.cell(layout, "sf", (NFET, 1.5, 0.6), (NFET, 0.42, 2.0), nets=("A", "B"))


@pytest.mark.parametrize("first, second", [
    (SWITCH, (NFET, 0.5, 6.0)),
    ((NFET, 0.5, 6.0), SWITCH),
    (SWITCH, (NFET, 0.42, 5.0)),
    ((NFET, 0.42, 5.0), SWITCH),
])
@pytest.mark.parametrize("stacked", [False, True])
def test_matched_pair_refuses_unequal_sizes(layout, first, second, stacked):
    canvas = draw.Canvas(layout, "sp")
    with pytest.raises(DrawError, match="matched pair needs identical devices"):
        series_pair.switch_pair(canvas, first, second, SWITCH_NETS, stacked=stacked)
    with pytest.raises(DrawError, match="matched pair needs identical devices"):
        series_pair.matched_cell(layout, "sp2", first, second, SWITCH_NETS)


def test_stacked_switch_pair_joins_com_on_li(canvas):
    part = series_pair.switch_pair(canvas, SWITCH, SWITCH, SWITCH_NETS, stacked=True)
    upper, lower = (box for _, box in part.diffs)
    # both gates end between the rows, so two endcaps and poly.2 set the gap
    endcaps = 2 * tech.rule("poly.endcap") + tech.rule("poly.space")
    assert upper[1] - lower[3] == pytest.approx(endcaps)
    assert endcaps > tech.rule("diff.space")
    assert region(canvas, "poly").space_check(draw.on_grid(tech.rule("poly.space"))).is_empty()
    link = part.port("FD")
    assert link[1] <= lower[1] + 1e-9 and link[3] >= upper[3] - 1e-9
    assert (dbu(link) - region(canvas, "li")).is_empty()


# either device may be the wider, with the narrower bar below or beside it
@pytest.mark.parametrize("first, second", [
    ((NFET, 1.5, 0.6), (NFET, 0.42, 2.0)),
    ((NFET, 0.42, 0.6), (NFET, 1.5, 2.0)),
])
@pytest.mark.parametrize("gate_sides, beside", [(None, False), (("top", "top"), True)])
def test_series_pair_steps_the_narrower_diffusion(canvas, first, second, gate_sides, beside):
    part = series_pair.draw(canvas, first, second, SF_NETS, gate_sides=gate_sides)
    left, right = (box for _, box in part.diffs)
    assert right[0] - (left[2] - mos.SD) == pytest.approx(series_pair.jog(beside))

    # bar licons keep licon.14 to both diffusions, li keeps li.3
    bar_licons = region(canvas, "licon") & region(canvas, "poly")
    assert not bar_licons.is_empty()
    space = draw.on_grid(tech.rule("licon.poly_diff_space"))
    assert region(canvas, "diff").separation_check(bar_licons, space).is_empty()
    assert region(canvas, "li").space_check(draw.on_grid(tech.rule("li.space"))).is_empty()


def test_series_pair_jog_by_hand():
    # poly.4 alone below, licon.14 less licon.8a beside
    assert series_pair.jog(False) == pytest.approx(0.075)
    assert series_pair.jog(True) == pytest.approx(0.11)


def test_series_pair_equal_sizes_share_the_strip(canvas):
    part = series_pair.draw(canvas, SWITCH, SWITCH, SWITCH_NETS)
    left, right = (box for _, box in part.diffs)
    assert right[0] == pytest.approx(left[2] - mos.SD)
    assert region(canvas, "diff").count() == 1


@pytest.mark.parametrize("nets", [("A", "GA", "COM", "GB"), ("A", "GA", "COM", "GB", "B", "C")])
@pytest.mark.parametrize("stacked", [False, True])
def test_pair_wrong_net_count_fails(canvas, nets, stacked):
    with pytest.raises(DrawError, match="needs five nets"):
        series_pair.draw(canvas, SWITCH, (NFET, 1.0, 0.5), nets)
    with pytest.raises(DrawError, match="needs five nets"):
        series_pair.switch_pair(canvas, SWITCH, SWITCH, nets, stacked=stacked)


@pytest.mark.parametrize("first, second, error, message", [
    ((NFET, 1.0), SWITCH, DrawError, "first device must be"),
    (SWITCH, (NFET, 1.0, 0.5, 1), DrawError, "second device must be"),
    ((PFET, 1.0, 0.5), SWITCH, ValueError, "NMOS only"),
    (SWITCH, (PFET, 1.0, 0.5), ValueError, "NMOS only"),
])
def test_series_pair_bad_device_fails(canvas, first, second, error, message):
    with pytest.raises(error, match=message):
        series_pair.draw(canvas, first, second, SWITCH_NETS)


@pytest.mark.parametrize("gate_sides", [("top",), ("top", "left"), ("top", "top", "top")])
def test_series_pair_bad_gate_sides_fail(canvas, gate_sides):
    with pytest.raises(DrawError, match="gate_sides"):
        series_pair.draw(canvas, SWITCH, SWITCH, SWITCH_NETS, gate_sides=gate_sides)


def test_moscap_below_minimum_fails(layout):
    with pytest.raises(DrawError, match=r"^l = 0\.495"):
        moscap.moscap(layout, "mc", 3.0, 0.495)


def test_cap_pair_mirrors_at_the_diffusion_space(canvas):
    part = moscap.pair(canvas, 3.0, 3.0, ("C1", "C2", "VSS"))
    left, right = (box for _, box in part.diffs)
    assert right[0] - left[2] == pytest.approx(tech.rule("diff.space"))

    # C2's bar is C1's mirrored about the middle of the gap
    axis = left[2] + right[0]
    x1, y1, x2, y2 = part.port("C2")
    assert part.port("C1") == pytest.approx((axis - x2, y1, axis - x1, y2))
    assert len(part.boxes("VSS")) == 4


@pytest.mark.parametrize("nets", [("C1", "C2"), ("C1", "C2", "VSS", "X")])
def test_cap_pair_wrong_net_count_fails(canvas, nets):
    with pytest.raises(DrawError, match="three nets"):
        moscap.pair(canvas, 3.0, 3.0, nets)


@pytest.mark.parametrize("nets", [("TOP",), ("TOP", "BOT", "X")])
def test_moscap_wrong_net_count_fails(canvas, nets):
    with pytest.raises(DrawError, match="two nets"):
        moscap.draw(canvas, 3.0, 3.0, nets)


# ============================================================================
# Photodiode
# ============================================================================

def test_photodiode_island_under_its_markers(canvas):
    part = photodiode.draw(canvas, 2.0, 1.5)
    island = part.diffs[0][1]
    assert part.diffs[0][0] == "diode"
    assert (region(canvas, "diode") ^ dbu(island)).is_empty()
    for layer, rule in (("nsdm", "sdm.diff_enclosure"), ("hvi", "hvi.diff_enclosure"),
                        ("hvntm", "hvntm.diff_enclosure")):
        grown = dbu(island).sized(draw.on_grid(tech.rule(rule)))
        assert (region(canvas, layer) ^ grown).is_empty(), layer
    assert region(canvas, "licon").count() == 1


# The corner contact needs licon.5c on both sides and li.5 above it, and the
# HV tip implant around the island needs hvntm.1, which Magic checks on a
# 0.29 um island.
def test_photodiode_smallest_island_holds_its_contact(canvas):
    photodiode.draw(canvas, 0.33, 0.37)


@pytest.mark.parametrize("width, height, message", [
    (0.325, 1.0, r"^width = 0\.325 um is below 0\.33 um \(hvntm\.1"),
    (1.0, 0.325, r"^height = 0\.325 um is below 0\.33 um \(hvntm\.1"),
    (1.0, 0.365, "cannot hold its contact"),
    (1.0025, 1.0, r"^width = 1\.0025 um is off"),
    (1.0, 1.0025, r"^height = 1\.0025 um is off"),
])
def test_photodiode_too_small_or_off_grid_fails(canvas, width, height, message):
    with pytest.raises(DrawError, match=message):
        photodiode.draw(canvas, width, height)


@pytest.mark.parametrize("nets", [("PD",), ("PD", "VSS", "SUB")])
def test_photodiode_wrong_net_count_fails(layout, nets):
    with pytest.raises(DrawError, match="two nets"):
        photodiode.cell(layout, "pd", 2.0, 1.5, nets)


@pytest.mark.parametrize("area, perimeter, sides", [
    (44.0, 27.0, (8.0, 5.5)),
    (4.0, 8.0, (2.0, 2.0)),
    (2.85, 20.57, (10.0, 0.285)),
])
def test_island_by_hand(area, perimeter, sides):
    assert build.island(area, perimeter) == pytest.approx(sides)


@pytest.mark.parametrize("area, perimeter, message", [
    (44.0, 26.5, "no rectangle"),
    (4.0, 7.99, "no rectangle"),
    (44.0, 28.0, "off the"),
    (0.0, 27.0, "no rectangle"),
    (-44.0, 27.0, "no rectangle"),
])
def test_island_impossible_or_off_grid_fails(area, perimeter, message):
    with pytest.raises(SchematicError, match=message):
        build.island(area, perimeter)


# ============================================================================
# Strap
# ============================================================================

def test_strap_minimum_width_and_gap_pass(layout):
    canvas = strap.strap(layout, "st", 2.0, 0.14, 0.14, joined=False)
    assert region(canvas, "met1").count() == 2


def test_strap_width_below_minimum_fails(layout):
    with pytest.raises(DrawError, match=r"^width = 0\.135 um .*met1 minimum width"):
        strap.strap(layout, "st", 2.0, 0.135, 0.5, joined=False)


def test_strap_gap_below_minimum_fails(layout):
    with pytest.raises(DrawError, match=r"^gap = 0\.135 um .*met1 minimum spacing"):
        strap.strap(layout, "st", 2.0, 1.0, 0.135, joined=False)


def test_strap_shortest_segment(layout):
    strap.strap(layout, "st", 2.0, 1.0, 0.5, joined=False)
    with pytest.raises(DrawError, match=r"length = 1\.995 um is too short"):
        strap.strap(layout, "st2", 1.995, 1.0, 0.5, joined=False)


@pytest.mark.parametrize("field, values", [
    ("length", (2.0025, 1.0, 0.5)),
    ("width",  (2.0, 0.1425, 0.5)),
    ("gap",    (2.0, 1.0, 0.1425)),
])
def test_strap_off_grid_fails(layout, field, values):
    with pytest.raises(DrawError, match=f"^{field} = .* off the"):
        strap.strap(layout, "st", *values, joined=False)


@pytest.mark.parametrize("joined, nets", [
    (False, ("A1", "A2", "B1")),
    (True,  ("A1", "A2", "B1", "B2")),
])
def test_strap_wrong_net_count_fails(layout, joined, nets):
    with pytest.raises(DrawError, match="strap needs"):
        strap.strap(layout, "st", 2.0, 1.0, 0.5, joined=joined, nets=nets)


def test_strap_squares():
    assert strap.segment_squares(15.0, 1.0) == pytest.approx(14.0)


# ============================================================================
# Cell builders
# ============================================================================

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: build.build(name, folder) for name in NAMES}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# the MIM capacitor's plates are its pins, on met3 and met4
PIN_METALS = {"prim_mimcap": ("met3", "met4")}


def labels(layout, cell, metal="met1"):
    index = layout.find_layer(*tech.LAYERS[f"{metal}_label"])
    if index is None:
        return {}
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()}


def met1_polygons(layout, cell, metal="met1"):
    index = layout.find_layer(*tech.LAYERS[metal])
    return list(db.Region(cell.begin_shapes_rec(index)).merged().each())


def owner(polygons, point):
    found = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("name", NAMES)
def test_builder_has_one_top_cell(built, name):
    layout = read(built[name])
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("name", NAMES)
def test_builder_labels_every_port_on_met1(built, name):
    layout = read(built[name])
    top = layout.top_cell()
    placed = {}
    for metal in PIN_METALS.get(name, ("met1",)):
        polygons = met1_polygons(layout, top, metal)
        for port, point in labels(layout, top, metal).items():
            placed[port] = (polygons, point)
    for port in schematic.load(name).ports:
        assert port in placed, f"{name}: no label {port} on {PIN_METALS.get(name, 'met1')}"
        owner(*placed[port])


def test_split_strap_halves_are_apart(built):
    layout = read(built["prim_strap_split"])
    top = layout.top_cell()
    found = labels(layout, top)
    polygons = met1_polygons(layout, top)
    assert owner(polygons, found["A2"]) != owner(polygons, found["B1"])
    assert owner(polygons, found["A1"]) == owner(polygons, found["A2"])
    assert owner(polygons, found["B1"]) == owner(polygons, found["B2"])


def test_joined_strap_is_one_piece(built):
    layout = read(built["prim_strap_joined"])
    top = layout.top_cell()
    found = labels(layout, top)
    polygons = met1_polygons(layout, top)
    ports = schematic.load("prim_strap_joined").ports
    assert len(ports) == 3
    assert len({owner(polygons, found[port]) for port in ports}) == 1


def test_build_command_line(tmp_path):
    assert build.main(["prim_guard_ring", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "prim_guard_ring.gds").exists()


def test_build_command_line_rejects_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["prim_nothing", "--out", str(tmp_path)])


# ============================================================================
# Builders on bad schematics
# ============================================================================

# Builders take no folder and call schematic.load(name), which reads
# schematic.CELLS, so the tests point that at tmp_path.
@pytest.fixture
def cells(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "CELLS", tmp_path)

    def variant(name, old, new, pattern=False):
        text = (CELLS / f"{name}.spice").read_text()
        changed = re.sub(old, new, text) if pattern else text.replace(old, new)
        assert changed != text, f"{old!r} is not in {name}.spice"
        (tmp_path / f"{name}.spice").write_text(changed)

    return variant


def build_into(tmp_path, name):
    return build.build(name, tmp_path / "gds")


def test_builders_read_the_patched_folder(cells, tmp_path):
    cells("prim_guard_ring", "w=1 l=0.5", "w=2 l=0.5")
    path = build_into(tmp_path, "prim_guard_ring")
    layout = read(path)
    diff = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 20)))
    assert diff.bbox().height() == 2000


@pytest.mark.parametrize("name", NAMES)
def test_builder_missing_file_fails(cells, tmp_path, name):
    with pytest.raises(SchematicError, match="no schematic"):
        build_into(tmp_path, name)


@pytest.mark.parametrize("name", NAMES)
def test_builder_missing_ends_fails(cells, tmp_path, name):
    cells(name, ".ends\n", "")
    with pytest.raises(SchematicError, match="has no .ends"):
        build_into(tmp_path, name)


@pytest.mark.parametrize("name", NAMES)
def test_builder_missing_subcircuit_fails(cells, tmp_path, name):
    cells(name, f".subckt {name} ", f".subckt {name}_old ")
    with pytest.raises(SchematicError, match=f"no subcircuit {name}"):
        build_into(tmp_path, name)


# the photodiode has no width, its island is sized by area and perimeter
GARBLED = {"prim_photodiode": (r"\barea=[0-9.]+", "area=abc"),
           "prim_polyres":    (r"\bl=[0-9.]+", "l=abc")}


@pytest.mark.parametrize("name", NAMES)
def test_builder_garbled_width_fails(cells, tmp_path, name):
    old, new = GARBLED.get(name, (r"\bw=[0-9.]+", "w=abc"))
    cells(name, old, new, pattern=True)
    with pytest.raises(SchematicError, match="cannot read the number 'abc'"):
        build_into(tmp_path, name)


BELOW_MINIMUM = {
    "prim_moscap":       ("w=3 ", "w=0.415 ", r"^XM1 in .*prim_moscap\.spice: w = 0\.415"),
    "prim_cap_pair":     ("l=3 ", "l=0.495 ", r"^XC1 in .*prim_cap_pair\.spice: l = 0\.495"),
    "prim_switch_pair":  ("w=0.42 ", "w=0.415 ", r"^XRST in .*prim_switch_pair\.spice: w = 0\.415"),
    "prim_sf_stack":     ("w=0.42 ", "w=0.415 ", r"^XPC in .*prim_sf_stack\.spice: w = 0\.415"),
    "prim_series_pair":  ("w=0.42 ", "w=0.415 ", r"^XS1 in .*prim_series_pair\.spice: w = 0\.415"),
    "prim_photodiode":   ("area=44 perim=27", "area=2.85 perim=20.57",
                          r"^XD1 in .*prim_photodiode\.spice: height = 0\.285"),
    "prim_fingers_n":    ("l=0.5 ", "l=0.495 ", r"^XM1 in .*prim_fingers_n\.spice: l = 0\.495"),
    "prim_fingers_p":    ("l=0.5 ", "l=0.495 ", r"^XM1 in .*prim_fingers_p\.spice: l = 0\.495"),
    "prim_guard_ring":   ("l=0.5 ", "l=0.495 ", r"^XM1 in .*prim_guard_ring\.spice: l = 0\.495"),
    "prim_strap_split":  ("w=1 ", "w=0.135 ", r"^RA in .*prim_strap_split\.spice: width = 0\.135"),
    "prim_strap_joined": ("w=1 ", "w=0.135 ", r"^RA in .*prim_strap_joined\.spice: width = 0\.135"),
    "prim_mimcap":       ("w=4 ", "w=0.995 ", r"^XC1 in .*prim_mimcap\.spice: w = 0\.995"),
    "prim_polyres":      ("l=5\n", "l=0.505\n", r"^XR0 in .*prim_polyres\.spice: l = 0\.505"),
}


@pytest.mark.parametrize("name", NAMES)
def test_builder_below_minimum_fails(cells, tmp_path, name):
    old, new, message = BELOW_MINIMUM[name]
    cells(name, old, new)
    with pytest.raises(DrawError, match=message):
        build_into(tmp_path, name)


@pytest.mark.parametrize("name, old, new, error, message", [
    ("prim_moscap",       "XM1 ",       "XM9 ",  SchematicError, "no device XM1"),
    ("prim_switch_pair",  "XTG FD TG PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42",
                          "XTG FD TG PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5",
                          SchematicError, "XRST and XTG must be identical"),
    ("prim_switch_pair",  "XRST VDD RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6",
                          "XRST VDD RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5",
                          SchematicError, "XRST and XTG must be identical"),
    ("prim_switch_pair",  "XRST VDD RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42",
                          "XRST VDD RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5",
                          SchematicError, "XRST and XTG must be identical"),
    ("prim_sf_stack",     "XPC ",       "XP2 ",  SchematicError, "no device XPC"),
    ("prim_sf_stack",     "XSF1 ",      "XSF2 ", SchematicError, "no device XSF1"),
    ("prim_fingers_n",    "XM4 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1",
                          "XM4 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2",
                          SchematicError, "fingers differ in size"),
    ("prim_fingers_p",    "XM4 ",       "XQ4 ",  DrawError, "nf = 3 must be even"),
    ("prim_guard_ring",   "XM1 ",       "XQ1 ",  SchematicError, "no device XM1"),
    ("prim_strap_split",  "RB B1 B2 sky130_fd_pr__res_generic_m1 w=1",
                          "RB B1 B2 sky130_fd_pr__res_generic_m1 w=2",
                          SchematicError, "two identical segments"),
    ("prim_strap_joined", "RB J B2 sky130_fd_pr__res_generic_m1",
                          "RB J B2 sky130_fd_pr__res_generic_m2",
                          SchematicError, "two identical segments"),
    ("prim_strap_split",  ".subckt prim_strap_split A1 A2 B1 B2",
                          ".subckt prim_strap_split A1 A2 B1 B2 B3",
                          DrawError, "split strap needs 4 nets"),
    ("prim_cap_pair",     "XC1 VSS C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3",
                          "XC1 VSS C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4",
                          SchematicError, "XC1 and XC2 must be identical"),
    ("prim_cap_pair",     "XC2 VSS C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3",
                          "XC2 VSS C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4",
                          SchematicError, "XC1 and XC2 must be identical"),
    ("prim_cap_pair",     "XC2 ",       "XQ2 ",  SchematicError, "no device XC2"),
    ("prim_series_pair",  "XS1 ",       "XQ1 ",  SchematicError, "no device XS1"),
    ("prim_series_pair",  "XS2 ",       "XQ2 ",  SchematicError, "no device XS2"),
    ("prim_series_pair",  ".subckt prim_series_pair X S1 N1 S2 N2 VSS",
                          ".subckt prim_series_pair X S1 N1 S2 N2",
                          SchematicError, "needs 6 ports"),
    ("prim_photodiode",   "XD1 ",       "XD9 ",  SchematicError, "no device XD1"),
    ("prim_photodiode",   "pw2nd_11v0", "pw2nd_05v5", SchematicError, "XD1 must be"),
    ("prim_photodiode",   "XD1 VSS PD", "XD1 PD VSS", SchematicError, "from VSS to PD"),
    ("prim_photodiode",   "perim=27",   "perim=20", SchematicError, "no rectangle"),
    ("prim_photodiode",   "perim=27",   "perim=28", SchematicError, "off the 0.005 um grid"),
    ("prim_photodiode",   ".subckt prim_photodiode PD VSS",
                          ".subckt prim_photodiode PD VSS SUB",
                          SchematicError, "needs 2 ports"),
    ("prim_polyres",      "VSS sky130_fd_pr__res_high_po_0p35 l=10",
                          "VSS nokit l=10", DrawError, r"^XR1 in .*device 'nokit' is not"),
    ("prim_polyres",      "XR2 XR_n2 R2", "XR2 XR_n1 R2", SchematicError,
                          "XR2 does not start where XR1 ends"),
    ("prim_polyres",      "XR2 XR_n2 R2    VSS", "XR2 XR_n2 R2    R1", SchematicError,
                          "third node must be the body VSS"),
    ("prim_polyres",      "XR1 ",       "XQ1 ",  SchematicError, "segment 1 must be named XR1"),
    ("prim_polyres",      "l=20", "l=20 mult=2", SchematicError, "mult given"),
])
def test_builder_bad_schematic_fails(cells, tmp_path, name, old, new, error, message):
    cells(name, old, new)
    with pytest.raises(error, match=message):
        build_into(tmp_path, name)


# ============================================================================
# Builder checks that are missing
# ============================================================================

@pytest.mark.parametrize("name", ["prim_moscap", "prim_cap_pair"])
@pytest.mark.parametrize("model", [PFET, "nokit_nfet"])
def test_moscap_builder_rejects_another_model(cells, tmp_path, name, model):
    cells(name, NFET, model)
    with pytest.raises(ValueError):
        build_into(tmp_path, name)


@pytest.mark.parametrize("name", ["prim_guard_ring", "prim_switch_pair", "prim_sf_stack",
                                  "prim_series_pair"])
def test_nmos_builder_rejects_a_pmos(cells, tmp_path, name):
    cells(name, NFET, PFET)
    with pytest.raises(ValueError):
        build_into(tmp_path, name)


@pytest.mark.parametrize("old, new, count", [("nf=1", "nf=2", 2), ("nf=1", "nf=1 mult=2", 2)])
def test_builder_never_drops_fingers_or_multiplier(cells, tmp_path, old, new, count):
    cells("prim_guard_ring", old, new)
    try:
        path = build_into(tmp_path, "prim_guard_ring")
    except ValueError:
        return
    layout = read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(65, 20)))
    assert (poly & diff).count() == count


def rename_port(name, new):
    text = (CELLS / f"{name}.spice").read_text()
    port = schematic.load(name, CELLS).ports[0]
    lines = [line if line.startswith("*") else re.sub(rf"\b{port}\b", new, line)
             for line in text.splitlines(keepends=True)]
    return "".join(lines)


@pytest.mark.parametrize("name", NAMES)
def test_builder_labels_follow_the_schematic_ports(tmp_path, monkeypatch, name):
    monkeypatch.setattr(schematic, "CELLS", tmp_path)
    (tmp_path / f"{name}.spice").write_text(rename_port(name, "RENAMED"))
    ports = schematic.load(name).ports
    assert "RENAMED" in ports

    layout = read(build_into(tmp_path, name))
    found = set()
    for metal in PIN_METALS.get(name, ("met1",)):
        found |= set(labels(layout, layout.top_cell(), metal))
    assert set(ports) <= found


# ============================================================================
# Refusals a designer meets first
# ============================================================================

def test_build_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(build.BuildError, match="no generator for a cell named 'prim_nothing'"):
        build.build("prim_nothing", tmp_path)


def test_size_in_metres_names_the_device(cells, tmp_path):
    cells("prim_guard_ring", "w=1 l=0.5", "w=1u l=0.5u")
    with pytest.raises(DrawError, match=r"^XM1 in .*prim_guard_ring\.spice: w = 1e-06 um "
                                        r"looks like a length in metres"):
        build_into(tmp_path, "prim_guard_ring")


def test_repeated_port_in_the_schematic_fails(cells, tmp_path):
    cells("prim_guard_ring", ".subckt prim_guard_ring D G S VSS",
          ".subckt prim_guard_ring D G D VSS")
    with pytest.raises(SchematicError, match="names the port D more than once"):
        build_into(tmp_path, "prim_guard_ring")


@pytest.mark.parametrize("value, message", [
    ("3", "must be a number in um, not str"),
    (3e-6, "looks like a length in metres"),
    (float("inf"), "is not a finite length"),
    (None, "must be a number in um, not NoneType"),
])
def test_size_of_the_wrong_kind_fails(value, message):
    with pytest.raises(DrawError, match=rf"^w = .*{message}"):
        moscap.moscap(draw.new_layout(), "cap", value, 3.0)


# one 0.34 um period of widths, where the strip contacts step by one licon
@pytest.mark.parametrize("kind_name, extra", [
    ("nmos", {}), ("moscap", {}), ("switch_pair", {}), ("fingers_n", {"nf": 2}),
    ("fingers_p", {"nf": 4}), ("series_pair", {"w2": 1.5, "l2": 0.5}),
])
def test_strips_keep_their_spacing_over_a_period(kind_name, extra):
    for step in range(69):
        size = {"w": round(0.42 + 0.005 * step, 3), "l": 0.5, **extra}
        canvas = kinds.draw(draw.new_layout(), "cell", kind_name, size)
        build.clean(canvas)
        for layer, space in (("li", "li.space"), ("met1", "met1.space"), ("npc", "npc.space")):
            found = canvas.region(layer).merged().space_check(draw.on_grid(tech.rule(space)))
            assert found.is_empty(), (size, layer, [pair.first for pair in found.each()][:2])

# ----------------------------------------------------------------------------
# test_draw.py   grid and drawing helpers
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from licop import draw, tech
from licop.draw import DrawError


def shapes(canvas, layer):
    index = canvas.layer(layer)
    return [shape.bbox() for shape in canvas.cell.shapes(index).each()]


# ============================================================================
# Grid
# ============================================================================

@pytest.mark.parametrize("value, units", [
    (0.0,    0),
    (0.005,  5),
    (0.42,   420),
    (1.005,  1005),
    (-0.29,  -290),
    (14.5,   14500),
])
def test_on_grid_accepts_grid_multiples(value, units):
    assert draw.on_grid(value) == units


@pytest.mark.parametrize("value", [0.0025, 0.001, 0.3333, 0.4225, -0.0025])
def test_on_grid_rejects_off_grid_values(value):
    with pytest.raises(DrawError, match=str(value)):
        draw.on_grid(value, "w")


def test_on_grid_names_the_quantity():
    with pytest.raises(DrawError, match=r"^gap = 0\.001 um"):
        draw.on_grid(0.001, "gap")


# float noise from arithmetic on um values must not count as off grid
def test_on_grid_ignores_float_noise():
    assert draw.on_grid(0.1 + 0.2) == 300
    assert draw.on_grid(1.3 - 0.3) == 1000


@pytest.mark.parametrize("value, nearest, up, down", [
    (0.101,         0.1,  0.105, 0.1),
    (0.099,         0.1,  0.1,   0.095),
    (0.1001,        0.1,  0.105, 0.1),
    (0.0999,        0.1,  0.1,   0.095),
    (0.1,           0.1,  0.1,   0.1),
    (0.1 + 1e-12,   0.1,  0.1,   0.1),
    (0.3 - 1e-12,   0.3,  0.3,   0.3),
    (0.104,         0.105, 0.105, 0.1),
    (-0.001,        0.0,  0.0,   -0.005),
    (-0.004,        -0.005, 0.0, -0.005),
])
def test_snap_either_side_of_a_grid_point(value, nearest, up, down):
    assert draw.snap(value) == pytest.approx(nearest, abs=1e-9)
    assert draw.snap_up(value) == pytest.approx(up, abs=1e-9)
    assert draw.snap_down(value) == pytest.approx(down, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, 0.0025, 0.1234, 0.3333, 2.71828, -1.2345])
def test_snapped_values_are_on_grid(value):
    for snapped in (draw.snap(value), draw.snap_up(value), draw.snap_down(value)):
        draw.on_grid(snapped)
    assert draw.snap_down(value) <= value + 1e-9
    assert draw.snap_up(value) >= value - 1e-9
    assert draw.snap_up(value) - draw.snap_down(value) <= tech.GRID + 1e-9


# ============================================================================
# Minimum size
# ============================================================================

def test_check_min_passes_at_the_limit():
    draw.check_min(0.14, 0.14, "width", "met1.width")
    draw.check_min(0.1 + 0.04, 0.14, "width", "met1.width")


def test_check_min_fails_one_grid_step_below():
    with pytest.raises(DrawError, match=r"width = 0\.135 um is below 0\.14 um \(met1\.width\)"):
        draw.check_min(0.135, 0.14, "width", "met1.width")


# ============================================================================
# Rectangles
# ============================================================================

def test_box_snaps_corners(canvas):
    assert canvas.box("met1", 0.001, 0.002, 0.998, 0.503) == (0.0, 0.0, 1.0, 0.505)
    assert shapes(canvas, "met1") == [db.Box(0, 0, 1000, 505)]


def test_box_sorts_swapped_corners(canvas):
    assert canvas.box("li", 1.0, 0.5, 0.0, 0.0) == (0.0, 0.0, 1.0, 0.5)


def test_box_uses_the_kit_layer_numbers(canvas):
    canvas.box("met1", 0, 0, 1, 1)
    info = canvas.layout.get_info(canvas.layer("met1"))
    assert (info.layer, info.datatype) == (68, 20)


@pytest.mark.parametrize("corners", [
    (0.0, 0.0, 0.0, 1.0),
    (0.0, 0.0, 1.0, 0.0),
    (0.0, 0.0, 0.002, 1.0),
    (0.0, 0.499, 1.0, 0.501),
])
def test_box_rejects_an_empty_rectangle(canvas, corners):
    with pytest.raises(DrawError, match="empty met1 rectangle"):
        canvas.box("met1", *corners)
    assert shapes(canvas, "met1") == []


def test_box_keeps_one_grid_step(canvas):
    assert canvas.box("met1", 0.0, 0.0, 0.005, 1.0) == (0.0, 0.0, 0.005, 1.0)


# ============================================================================
# Frames
# ============================================================================

def cell_boxes(canvas, layer):
    return [tuple(round(value * draw.DBU, 6) for value in (box.left, box.bottom, box.right, box.top))
            for box in shapes(canvas, layer)]


@pytest.mark.parametrize("flip_x, flip_y, point, box", [
    (False, False, (1.5, 2.25), (1.0, 2.0, 2.0, 3.0)),
    (True,  False, (0.5, 2.25), (0.0, 2.0, 1.0, 3.0)),
    (False, True,  (1.5, 1.75), (1.0, 1.0, 2.0, 2.0)),
    (True,  True,  (0.5, 1.75), (0.0, 1.0, 1.0, 2.0)),
])
def test_frame_maps_to_its_parent(canvas, flip_x, flip_y, point, box):
    frame = canvas.at(1.0, 2.0, flip_x, flip_y)
    assert frame.point_out(0.5, 0.25) == pytest.approx(point)
    assert frame.box_out((0.0, 0.0, 1.0, 1.0)) == pytest.approx(box)

    # the frame returns its own coordinates and draws the mapped box
    assert frame.box("met1", 0.0, 0.0, 1.0, 1.0) == (0.0, 0.0, 1.0, 1.0)
    assert cell_boxes(canvas, "met1") == [box]


def test_nested_frame_maps_through_both(canvas):
    outer = canvas.at(10.0, 0.0, flip_x=True)
    inner = outer.at(2.0, 1.0, flip_y=True)
    assert inner.box("met1", 0.0, 0.0, 1.0, 0.5) == (0.0, 0.0, 1.0, 0.5)
    assert inner.box_out((0.0, 0.0, 1.0, 0.5)) == pytest.approx((2.0, 0.5, 3.0, 1.0))
    assert outer.box_out(inner.box_out((0.0, 0.0, 1.0, 0.5))) == pytest.approx(
        (7.0, 0.5, 8.0, 1.0))
    assert cell_boxes(canvas, "met1") == [(7.0, 0.5, 8.0, 1.0)]


def test_frame_labels_the_mapped_point(canvas):
    canvas.at(1.0, 1.0, flip_x=True, flip_y=True).label("met1_label", "A", 0.25, 0.5)
    text = next(canvas.cell.shapes(canvas.layer("met1_label")).each()).text
    assert (text.x, text.y) == (750, 500)


def test_frame_off_grid_origin_fails(canvas):
    with pytest.raises(DrawError, match=r"^x = 0\.0025"):
        canvas.at(0.0025, 0.0)
    with pytest.raises(DrawError, match=r"^y = 0\.0025"):
        canvas.at(0.0, 0.0025)


def test_place_on_a_frame_fails(canvas):
    other = draw.Canvas(canvas.layout, "other")
    with pytest.raises(DrawError, match="not on a frame"):
        canvas.at(1.0, 0.0).place(other)
    assert list(canvas.cell.each_inst()) == []


# ============================================================================
# Cut arrays
# ============================================================================

def test_cuts_fill_a_window_centred(canvas):
    size, space = tech.rule("mcon.size"), tech.rule("mcon.space")
    count = canvas.cuts("mcon", 0.0, 0.0, 1.0, size, size, space)

    # three cuts span 0.89 um, so 0.055 um is left at each end
    assert count == 3
    boxes = sorted(shapes(canvas, "mcon"), key=lambda box: box.left)
    assert boxes[0].left == 1000 - boxes[-1].right == 55
    assert [box.width() for box in boxes] == [170] * 3
    assert boxes[1].left - boxes[0].right == 190


def test_cuts_exactly_one_fits(canvas):
    assert canvas.cuts("licon", 0.0, 0.0, 0.17, 0.17, 0.17, 0.17) == 1


def test_cuts_reject_a_window_too_small(canvas):
    with pytest.raises(DrawError, match="does not fit"):
        canvas.cuts("licon", 0.0, 0.0, 0.165, 0.17, 0.17, 0.17)
    with pytest.raises(DrawError, match="does not fit"):
        canvas.cuts("licon", 0.0, 0.0, 0.17, 0.165, 0.17, 0.17)


# ============================================================================
# Labels, pins and stacks
# ============================================================================

def test_pin_labels_the_centre_on_the_label_layer(canvas):
    canvas.pin("met1", "VDD", 0.0, 0.0, 1.0, 0.5)
    texts = list(canvas.cell.shapes(canvas.layer("met1_label")).each())
    assert len(texts) == 1
    assert texts[0].text.string == "VDD"
    assert (texts[0].text.x, texts[0].text.y) == (500, 250)
    assert shapes(canvas, "met1_pin") == [db.Box(0, 0, 1000, 500)]


def mcon_span(canvas):
    """Outline of the mcons drawn so far."""
    box = canvas.region("mcon").bbox()
    return tuple(round(value * draw.DBU, 6) for value in (box.left, box.bottom, box.right, box.top))


# the met1 encloses the mcon array, not the li, ends the long way
def test_li_to_met1_encloses_the_long_way(layout):
    side = tech.rule("met1.mcon_enclosure")
    end = tech.rule("met1.mcon_enclosure_end")

    wide = draw.Canvas(layout, "wide")
    met1 = draw.li_to_met1(wide, 0.0, 0.0, 1.0, 0.17)
    x1, y1, x2, y2 = mcon_span(wide)
    assert (x1, x2) == pytest.approx((0.055, 0.945))
    assert met1 == pytest.approx((x1 - end, y1 - side, x2 + end, y2 + side))

    tall = draw.Canvas(layout, "tall")
    met1 = draw.li_to_met1(tall, 2.0, 0.0, 2.17, 1.0)
    x1, y1, x2, y2 = mcon_span(tall)
    assert (y1, y2) == pytest.approx((0.055, 0.945))
    assert met1 == pytest.approx((x1 - side, y1 - end, x2 + side, y2 + end))


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


# one mcon with its enclosures is 0.29 by 0.23 um, short of m1.6
@pytest.mark.parametrize("li, long_side", [
    ((0.0, 0.0, 0.17, 0.17), 0),
    ((0.0, 0.0, 0.5, 0.17), 0),
    ((0.0, 0.0, 0.17, 0.5), 1),
])
def test_li_to_met1_pads_to_the_minimum_area(canvas, li, long_side):
    met1 = draw.li_to_met1(canvas, *li)
    minimum = tech.rule("met1.min_area")
    assert area(met1) >= minimum - 1e-9

    # one grid step less at each end would be below the rule
    shorter = list(met1)
    shorter[long_side] += tech.GRID
    shorter[long_side + 2] -= tech.GRID
    assert area(shorter) < minimum
    assert canvas.region("mcon").count() == 1


def test_li_to_met1_leaves_a_large_pad_alone(canvas):
    met1 = draw.li_to_met1(canvas, 0.0, 0.0, 0.53, 0.17)
    assert canvas.region("mcon").count() == 2
    assert met1 == pytest.approx((-0.06, -0.03, 0.59, 0.2))


def test_li_to_met1_without_room_for_an_mcon_fails(canvas):
    with pytest.raises(DrawError, match="does not fit"):
        draw.li_to_met1(canvas, 0.0, 0.0, 0.165, 1.0)


def test_li_pin_labels_met1(canvas):
    met1 = draw.li_pin(canvas, "D", (0.0, 0.0, 0.17, 1.0))
    texts = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("met1_label")).each()]
    assert texts == ["D"]
    drawn = [tuple(round(value * draw.DBU, 6) for value in
                   (box.left, box.bottom, box.right, box.top))
             for box in shapes(canvas, "met1")]
    assert met1 in drawn


# a space of exactly the rule value is legal and stays open
@pytest.mark.parametrize("space, count", [(0.5, 1), (0.695, 1), (0.7, 2), (1.0, 2)])
def test_close_gaps_at_the_gap(canvas, space, count):
    canvas.box("hvi", 0.0, 0.0, 1.0, 1.0)
    canvas.box("hvi", 1.0 + space, 0.0, 2.0 + space, 1.0)
    canvas.close_gaps("hvi", 0.7)
    region = canvas.region("hvi")
    assert region.count() == count
    if count == 1:
        assert region.area() == round((2.0 + space) * 1000) * 1000


def test_close_gaps_leaves_no_sliver_where_edges_face_in_part(canvas):
    # npc shapes 0.27 um apart that overlap only over 0.2 um of their length
    canvas.box("npc", 0.0, 0.0, 1.0, 0.37)
    canvas.box("npc", 0.8, 0.64, 2.0, 1.01)
    canvas.close_gaps("npc", 0.27)
    region = canvas.region("npc").merged()
    assert region.count() == 2
    assert region.width_check(draw.on_grid(0.27)).is_empty()


def test_close_gaps_keeps_clear_of_keep_out(canvas):
    canvas.box("nsdm", 0.0, 0.0, 1.0, 1.0)
    canvas.box("nsdm", 1.3, 0.0, 2.3, 1.0)
    keep_out = db.Region(db.Box(1100, 400, 1200, 600))
    canvas.close_gaps("nsdm", 0.38, keep_out=keep_out)
    region = canvas.region("nsdm")
    assert (region & keep_out).is_empty()
    assert region.area() == 2 * 1000 * 1000 + 300 * 1000 - 100 * 200


def test_close_gaps_reads_instances(canvas):
    child = draw.Canvas(canvas.layout, "child")
    child.box("hvi", 0.0, 0.0, 1.0, 1.0)
    canvas.place(child)
    canvas.place(child, 1.5)
    canvas.close_gaps("hvi", 0.7)
    assert canvas.region("hvi").merged().count() == 1
    assert shapes(canvas, "hvi") == [db.Box(1000, 0, 1500, 1000)]


# ============================================================================
# Output
# ============================================================================

def test_write_keeps_one_top_cell(tmp_path):
    layout = draw.new_layout()
    top = draw.Canvas(layout, "top")
    child = draw.Canvas(layout, "child")
    stray = draw.Canvas(layout, "stray")
    child.box("met1", 0, 0, 1, 1)
    stray.box("met1", 0, 0, 1, 1)
    top.place(child, 2.0, 0.0)
    draw.write(top, tmp_path / "top.gds")

    readback = db.Layout()
    readback.read(str(tmp_path / "top.gds"))
    assert [cell.name for cell in readback.top_cells()] == ["top"]
    assert readback.cell("child") is not None
    assert readback.cell("stray") is None


def test_place_snaps_the_origin(canvas):
    other = draw.Canvas(canvas.layout, "other")
    canvas.place(other, 0.0025, 0.0)
    instance = next(canvas.cell.each_inst())
    assert instance.trans.disp.x % draw.STEPS == 0

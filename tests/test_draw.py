# ----------------------------------------------------------------------------
# test_draw.py   grid and drawing helpers
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from licop import draw, tech
from licop.draw import DrawError


@pytest.fixture
def canvas():
    return draw.Canvas(draw.new_layout(), "top")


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


def test_li_to_met1_encloses_the_long_way(canvas):
    side = tech.rule("met1.mcon_enclosure")
    end = tech.rule("met1.mcon_enclosure_end")

    wide = canvas.box("li", 0.0, 0.0, 1.0, 0.17)
    assert draw.li_to_met1(canvas, *wide) == pytest.approx(
        (-end, -side, 1.0 + end, 0.17 + side))

    tall = canvas.box("li", 2.0, 0.0, 2.17, 1.0)
    assert draw.li_to_met1(canvas, *tall) == pytest.approx(
        (2.0 - side, -end, 2.17 + side, 1.0 + end))


def test_li_pin_labels_met1(canvas):
    met1 = draw.li_pin(canvas, "D", (0.0, 0.0, 0.17, 1.0))
    texts = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("met1_label")).each()]
    assert texts == ["D"]
    assert met1 in [tuple(value * draw.DBU for value in (box.left, box.bottom, box.right, box.top))
                    for box in shapes(canvas, "met1")]


@pytest.mark.parametrize("space, count", [(0.5, 1), (0.7, 1), (0.705, 2), (1.0, 2)])
def test_close_gaps_at_the_gap(canvas, space, count):
    canvas.box("hvi", 0.0, 0.0, 1.0, 1.0)
    canvas.box("hvi", 1.0 + space, 0.0, 2.0 + space, 1.0)
    canvas.close_gaps("hvi", 0.7)
    region = canvas.region("hvi")
    assert region.count() == count
    if count == 1:
        assert region.area() == round((2.0 + space) * 1000) * 1000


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

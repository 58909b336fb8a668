# ----------------------------------------------------------------------------
# test_pixel_layout.py   routed pixel and its abutted array
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from licop import build, draw, junctions, schematic, tech
from licop.blocks import pixel
from licop.draw import DrawError
from licop.schematic import SchematicError

CELLS = schematic.CELLS
PORTS = schematic.load("pixel8t").ports
INNER = ("FD", "X", "N1", "N2")
METALS = ("li", "met1", "met2")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """Every label of the top cell: text to (metal, point)."""
    found = {}
    for metal in METALS:
        index = layout.find_layer(*tech.LAYERS[f"{metal}_label"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, db.Point(shape.text.x, shape.text.y))
    return found


def area(region):
    return region.area() * draw.DBU * draw.DBU


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pixel")
    return {name: build.build(name, folder) for name in ("pixel8t", "pixel8t_array")}


@pytest.fixture
def cells(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "CELLS", tmp_path)

    def variant(old, new):
        text = (CELLS / "pixel8t.spice").read_text()
        assert old in text, f"{old!r} is not in pixel8t.spice"
        (tmp_path / "pixel8t.spice").write_text(text.replace(old, new))
        (tmp_path / "pixel8t_array.spice").write_text((CELLS / "pixel8t_array.spice").read_text())

    return variant


# ============================================================================
# Size
# ============================================================================

def test_box_is_the_pitch_limit(built):
    layout = read(built["pixel8t"])
    box = layout.top_cell().dbbox()
    # a 14.47 um step and 0.265 um of ring layers past each edge
    assert (round(box.width(), 6), round(box.height(), 6)) == (15.0, 15.0)
    assert (box.left, box.bottom) == (-0.265, -0.265)


def test_photodiode_is_the_schematic_island(built):
    layout = read(built["pixel8t"])
    marker = region(layout, layout.top_cell(), "diode")
    diode = schematic.load("pixel8t").device("XD1")
    assert marker.count() == 1
    assert area(marker) == pytest.approx(diode.size("area"), abs=1e-6)
    box = marker.bbox()
    assert 2 * (box.width() + box.height()) * draw.DBU == pytest.approx(diode.size("perim"))


def test_photodiode_is_clear_of_metal(built):
    layout = read(built["pixel8t"])
    top = layout.top_cell()
    marker = region(layout, top, "diode")
    covered = (region(layout, top, "met1") + region(layout, top, "met2")) & marker
    # only PD's own pad reaches over the island's edge
    assert area(covered) < 0.02


# ============================================================================
# Labels
# ============================================================================

def test_every_port_is_labelled_on_metal(built):
    layout = read(built["pixel8t"])
    found = labels(layout, layout.top_cell())
    for port in PORTS:
        assert port in found, f"no label {port}"
        assert found[port][0] in ("met1", "met2"), f"{port} is labelled on {found[port][0]}"


def test_probed_nets_are_labelled(built):
    layout = read(built["pixel8t"])
    found = labels(layout, layout.top_cell())
    assert set(INNER) <= set(found)


def test_each_label_sits_on_its_metal(built):
    layout = read(built["pixel8t"])
    top = layout.top_cell()
    for text, (metal, point) in labels(layout, top).items():
        shapes = region(layout, top, metal)
        assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, text


def test_labels_follow_renamed_ports(cells, tmp_path):
    cells(".subckt pixel8t RST TG", ".subckt pixel8t RENAMED TG")
    text = (tmp_path / "pixel8t.spice").read_text()
    (tmp_path / "pixel8t.spice").write_text(text.replace("XRST  VDD  RST ", "XRST  VDD  RENAMED "))
    layout = read(build.build("pixel8t", tmp_path / "gds"))
    found = labels(layout, layout.top_cell())
    assert "RENAMED" in found
    assert "RST" not in found


# ============================================================================
# Sizes from the schematic
# ============================================================================

def test_capacitors_follow_the_schematic(cells, tmp_path):
    cells("XC2   VSS  N2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3",
          "XC2   VSS  N2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1.5")
    layout = read(build.build("pixel8t", tmp_path / "gds"))
    gates = junctions.measure(layout.top_cell())
    capacitors = sorted((gate.w, gate.l) for gate in gates if gate.w == 3.0)
    assert capacitors == [(3.0, 1.5), (3.0, 3.0)]


@pytest.mark.parametrize("old, new, error, message", [
    ("XS1   X    S1   N1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.75",
     "XS1   X    S1   N1   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.45",
     DrawError, "minimum length"),
    ("XTG   FD   TG   PD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6",
     "XTG   FD   TG   PD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5",
     DrawError, "matched pair"),
    ("area=87.0828 perim=41.5", "area=87.0838 perim=41.5", DrawError, "not the island"),
    ("area=87.0828 perim=41.5", "area=87.0818 perim=41.5", DrawError, "not the island"),
    ("area=87.0828 perim=41.5", "area=87.0828 perim=41.51", DrawError, "not the island"),
    ("XD1   VSS  PD   sky130_fd_pr__diode_pw2nd_11v0",
     "XD1   PD   VSS  sky130_fd_pr__diode_pw2nd_11v0", SchematicError, "from VSS to PD"),
    ("sky130_fd_pr__diode_pw2nd_11v0", "sky130_fd_pr__diode_pw2nd_05v5", SchematicError,
     "XD1 must be"),
    ("XSF2 ", "XSF3 ", SchematicError, "no device XSF2"),
    ("SEL COL VDD VSS PD\n", "SEL COL VDD VSS\n", SchematicError, "needs 10 ports"),
    ("XC1   VSS  N1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1",
     "XC1   VSS  N1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=2", SchematicError,
     "nf=2"),
])
def test_bad_schematic_fails(cells, tmp_path, old, new, error, message):
    cells(old, new)
    with pytest.raises(error, match=message):
        build.build("pixel8t", tmp_path / "gds")


def test_photodiode_is_what_the_room_leaves(cells, tmp_path):
    # 13.40 by 7.35 um less FD's 3.88 by 2.94 um corner; 0.001 um2 either way fails above
    cells("area=87.0828 perim=41.5", "area=87.0828 perim=41.5")
    build.build("pixel8t", tmp_path / "gds")


def test_pixel_refuses_a_wrong_port_count(layout):
    with pytest.raises(DrawError, match="10 ports"):
        pixel.pixel(layout, "pixel8t", pixel.arch_sizes(), None, 15.0, ports=("RST",))


def test_capacitors_of_two_devices_fail(canvas):
    sizes = pixel.arch_sizes()
    sizes["C2"] = ("sky130_fd_pr__nfet_05v0_nvt", 3.0, 3.0)
    with pytest.raises(DrawError, match="same device"):
        pixel.device_band(canvas, sizes)


# ============================================================================
# Routing
# ============================================================================

def test_row_lines_run_edge_to_edge(built):
    layout = read(built["pixel8t"])
    top = layout.top_cell()
    found = labels(layout, top)
    lines = region(layout, top, "met2")
    for net in ("RST", "TG", "PC", "S1", "S2", "SEL", "VDD"):
        metal, point = found[net]
        assert metal == "met2"
        (line,) = lines.interacting(db.Region(db.Box(point, point).enlarged(1))).each()
        assert (line.bbox().left, line.bbox().right) == (0, 14470), net


def test_column_line_runs_edge_to_edge(built):
    layout = read(built["pixel8t"])
    top = layout.top_cell()
    metal, point = labels(layout, top)["COL"]
    (line,) = region(layout, top, "met1").interacting(
        db.Region(db.Box(point, point).enlarged(1))).each()
    assert (line.bbox().bottom, line.bbox().top) == (0, 14470)


def test_route_needs_an_n2_track(canvas):
    sizes = pixel.arch_sizes()
    plan = pixel.floorplan(canvas, sizes, 15.0)
    plan.band.parts["RST"].ports["RST"] = [("li", (7.495, 4.0, 13.495, 4.17))]
    with pytest.raises(DrawError, match="no li track for N2"):
        pixel.route(canvas, plan)


# ============================================================================
# Array
# ============================================================================

def test_array_labels_each_line_once(built):
    layout = read(built["pixel8t_array"])
    found = labels(layout, layout.top_cell())
    ports = schematic.load("pixel8t_array").ports
    assert set(ports) <= set(found)


def test_array_lines_join_across_the_edges(built):
    layout = read(built["pixel8t_array"])
    top = layout.top_cell()
    found = labels(layout, top)
    lines = region(layout, top, "met2")
    for net in ("RST0", "TG1", "VDD1"):
        point = found[net][1]
        (line,) = lines.interacting(db.Region(db.Box(point, point).enlarged(1))).each()
        assert line.bbox().width() == 2 * 14470, net
    columns = region(layout, top, "met1")
    point = found["COL1"][1]
    (column,) = columns.interacting(db.Region(db.Box(point, point).enlarged(1))).each()
    assert column.bbox().height() >= 2 * 14470


def test_array_refuses_a_missing_port(cells, tmp_path):
    cells("XD1", "XD1")
    text = (tmp_path / "pixel8t_array.spice").read_text()
    (tmp_path / "pixel8t_array.spice").write_text(text.replace("VDD1\n", "VDD9\n"))
    with pytest.raises(SchematicError, match="VDD1|VDD9"):
        build.build("pixel8t_array", tmp_path / "gds")


def test_pins_need_one_label_each(canvas):
    canvas.pin("met2", "A", 0, 0, 1, 1)
    canvas.box("met2_pin", 2, 0, 3, 1)
    with pytest.raises(DrawError, match="holds 0 labels"):
        build._pins(canvas)
    canvas.label("met2_label", "B", 2.5, 0.5)
    canvas.label("met2_label", "C", 2.6, 0.5)
    with pytest.raises(DrawError, match="holds 2 labels"):
        build._pins(canvas)

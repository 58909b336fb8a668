# ----------------------------------------------------------------------------
# test_junctions.py   schematic junctions against the drawn diffusion
# ----------------------------------------------------------------------------
import pytest

from licop import build, draw, junctions, schematic
from licop.junctions import NATIVE, NFET, PFET, Gate, JunctionError
from licop.primitives import guard_ring, mos

MOS_CELLS = [name for name in sorted(build.BUILDERS) if junctions.schematic_devices(name)]

# one 0.42 um source or drain strip, from its sides
STRIP_AREA = 0.42 * 0.29
STRIP_PERIMETER = 2 * (0.42 + 0.29)


@pytest.fixture
def canvas():
    return draw.Canvas(draw.new_layout(), "top")


def device(name="XM1", model=NFET, **values):
    params = {"w": 0.42, "l": 6.0, "ad": 0.1218, "pd": 1.42, "as": 0.0609, "ps": 0.71,
              "nf": 1}
    params.update(values)
    return schematic.Device(name, ["D", "G", "S", "B"], model, params)


def gate(w=0.42, l=6.0, terminals=((0.1218, 1.42), (0.0609, 0.71)), model=NFET):
    return Gate(model, w, l, terminals)


# ============================================================================
# Every cell against its layout
# ============================================================================

def test_some_built_cells_hold_transistors():
    assert "prim_switch_pair" in MOS_CELLS


@pytest.mark.parametrize("name", MOS_CELLS)
def test_cell_junctions_match_layout(name, tmp_path):
    path = build.build(name, tmp_path)
    assert junctions.check(name, path) == []


# ============================================================================
# Measurement
# ============================================================================

def test_single_device_by_hand(canvas):
    mos.draw(canvas, NFET, 0.42, 6.0)
    (found,) = junctions.measure(canvas.cell)
    assert (found.model, found.w, found.l) == (NFET, 0.42, 6.0)
    for area, perimeter in found.terminals:
        assert area == pytest.approx(STRIP_AREA, abs=1e-9)
        assert perimeter == pytest.approx(STRIP_PERIMETER, abs=1e-9)
    single = device(ad=0.1218, pd=1.42, **{"as": 0.1218, "ps": 1.42})
    assert junctions.compare([single], [found]) == []


def test_shared_strip_is_split_in_half(canvas):
    first = mos.draw(canvas, NFET, 0.42, 6.0)
    mos.draw(canvas, NFET, 0.42, 6.0, x=first.diff[2] - mos.SD, skip=(0,))
    gates = junctions.measure(canvas.cell)
    assert len(gates) == 2
    for found in gates:
        (area, perimeter), (outer_area, outer_perimeter) = sorted(found.terminals)
        assert (area, perimeter) == pytest.approx((STRIP_AREA / 2, STRIP_PERIMETER / 2))
        assert (outer_area, outer_perimeter) == pytest.approx((STRIP_AREA, STRIP_PERIMETER))


def test_rotated_instance_is_measured_through_the_hierarchy(canvas):
    inner = draw.Canvas(canvas.layout, "inner")
    mos.draw(inner, NFET, 1.5, 0.6)
    canvas.place(inner, x=10.0, rotation=90)
    (found,) = junctions.measure(canvas.cell)
    assert (found.w, found.l) == (1.5, 0.6)
    assert found.terminals == ((0.435, 3.58), (0.435, 3.58))


def test_models_follow_nwell_and_lvtn(canvas):
    pmos = mos.draw(canvas, PFET, 1.0, 0.5)
    x1, y1, x2, y2 = pmos.extent
    canvas.box("nwell", x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    mos.draw(canvas, NATIVE, 1.0, 0.9, x=10.0)
    mos.draw(canvas, NFET, 1.0, 0.5, x=20.0)
    models = [found.model for found in sorted(junctions.measure(canvas.cell),
                                              key=lambda found: found.centre[0])]
    assert models == [PFET, NATIVE, NFET]


def test_gate_partly_in_nwell_fails(canvas):
    device = mos.draw(canvas, NFET, 1.0, 0.5)
    canvas.box("nwell", -1.0, -1.0, device.gates[0][0] + 0.2, 3.0)
    with pytest.raises(JunctionError, match="partly in nwell"):
        junctions.measure(canvas.cell)


def test_gate_with_diffusion_on_one_side_fails(canvas):
    canvas.box("diff", 0.0, 0.0, 1.0, 1.0)
    canvas.box("poly", 0.5, -0.2, 1.2, 1.2)
    with pytest.raises(JunctionError, match="exactly two opposite sides"):
        junctions.measure(canvas.cell)


def test_gate_that_is_not_a_rectangle_fails(canvas):
    canvas.box("diff", 0.0, 0.0, 2.0, 1.0)
    canvas.box("poly", 0.5, -0.2, 0.8, 1.2)
    canvas.box("poly", 0.5, -0.2, 1.0, 0.5)
    with pytest.raises(JunctionError, match="not a rectangle"):
        junctions.measure(canvas.cell)


# ============================================================================
# Comparison
# ============================================================================

@pytest.mark.parametrize("key", junctions.KEYS)
@pytest.mark.parametrize("offset, passes", [
    (0.49e-4, True), (-0.49e-4, True), (0.51e-4, False), (-0.51e-4, False),
])
def test_tolerance_on_each_value(key, offset, passes):
    shifted = device()
    shifted.params[key] += offset
    problems = junctions.compare([shifted], [gate()])
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_devices_in_both_orders(order):
    small = device("XRST")
    large = device("XSF1", w=1.5, l=0.6, ad=0.435, pd=3.58, **{"as": 0.2427, "ps": 1.91})
    gates = [gate(), gate(1.5, 0.6, ((0.2427, 1.91), (0.435, 3.58)))]
    devices = [small, large] if order == 0 else [large, small]
    assert junctions.compare(devices, gates) == []
    assert junctions.compare(devices, gates[::-1]) == []


@pytest.mark.parametrize("order", [0, 1])
def test_identical_sizes_with_unequal_junctions_in_both_orders(order):
    dummy = device("XDL", w=1.0, l=0.5, ad=0.145, pd=1.29, **{"as": 0.29, "ps": 2.58})
    active = device("XM1", w=1.0, l=0.5, ad=0.145, pd=1.29, **{"as": 0.145, "ps": 1.29})
    gates = [gate(1.0, 0.5, ((0.29, 2.58), (0.145, 1.29))),
             gate(1.0, 0.5, ((0.145, 1.29), (0.145, 1.29)))]
    devices = [dummy, active] if order == 0 else [active, dummy]
    assert junctions.compare(devices, gates) == []
    assert junctions.compare(devices, gates[::-1]) == []


def test_two_identical_fingers_match_two_gates():
    assert junctions.compare([device("XM1"), device("XM2")], [gate(), gate()]) == []


def test_junctions_swapped_between_devices_fail():
    wrong = device("XM1", w=1.0, l=0.5, ad=0.29, pd=2.58, **{"as": 0.145, "ps": 1.29})
    also = device("XM2", w=1.0, l=0.5, ad=0.29, pd=2.58, **{"as": 0.145, "ps": 1.29})
    gates = [gate(1.0, 0.5, ((0.29, 2.58), (0.145, 1.29))),
             gate(1.0, 0.5, ((0.145, 1.29), (0.145, 1.29)))]
    problems = junctions.compare([wrong, also], gates)
    assert len(problems) == 2
    assert "fits no free drawn gate" in problems[0]
    assert "has no schematic device" in problems[1]


@pytest.mark.parametrize("order", [0, 1])
def test_overlapping_tolerances_find_the_pairing(order):
    # the first device fits both gates, the second only the first gate
    either = device("XA", ad=0.10002, **{"as": 0.10002})
    lower = device("XB", ad=0.09996, **{"as": 0.09996})
    gates = [gate(terminals=((0.1, 1.42), (0.1, 0.71))),
             gate(terminals=((0.10004, 1.42), (0.10004, 0.71)))]
    devices = [either, lower] if order == 0 else [lower, either]
    assert junctions.compare(devices, gates) == []


def test_device_missing_ps_fails():
    partial = device()
    del partial.params["ps"]
    problems = junctions.compare([partial], [gate()])
    assert problems[0] == "XM1 has no ps"
    assert "has no schematic device" in problems[1]


def test_device_with_two_fingers_fails():
    problems = junctions.compare([device(nf=2)], [gate()])
    assert "nf other than 1" in problems[0]


def test_gate_without_device_fails():
    problems = junctions.compare([device()], [gate(), gate(1.0, 0.5)])
    assert len(problems) == 1
    assert "w=1 l=0.5" in problems[0] and "has no schematic device" in problems[0]


def test_device_of_another_model_fails():
    problems = junctions.compare([device(model=PFET)], [gate()])
    assert "no drawn gate of that model and size" in problems[0]


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_empty_cell_fails(tmp_path):
    empty = draw.Canvas(draw.new_layout(), "prim_switch_pair")
    guard_ring.draw(empty, (0.0, 0.0, 2.0, 2.0))
    path = tmp_path / "empty.gds"
    draw.write(empty, path)
    problems = junctions.check("prim_switch_pair", path)
    assert len(problems) == 2
    assert all("no drawn gate" in problem for problem in problems)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(JunctionError, match="no layout"):
        junctions.check("prim_switch_pair", tmp_path / "prim_switch_pair.gds")


def test_layout_without_the_cell_fails(tmp_path):
    path = build.build("prim_moscap", tmp_path)
    with pytest.raises(JunctionError, match="no cell prim_switch_pair"):
        junctions.check("prim_switch_pair", path)


@pytest.mark.parametrize("content", [b"not a GDS stream\n", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = build.build("prim_moscap", tmp_path).read_bytes()
        content = whole[:len(whole) // 2]
    path.write_bytes(content)
    with pytest.raises(JunctionError, match="cannot read"):
        junctions.measure_gds(path)


# ============================================================================
# Schematic hierarchy
# ============================================================================

INNER = """\
.subckt inner A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""

OUTER = """\
.subckt outer A B VSS
X1 A B VSS inner
X2 B A VSS inner
R1 A B sky130_fd_pr__res_generic_m1 w=1 l=2
XM9 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def test_devices_of_instantiated_cells_are_included(tmp_path):
    (tmp_path / "inner.spice").write_text(INNER)
    (tmp_path / "outer.spice").write_text(OUTER)
    names = [found.name for found in junctions.schematic_devices("outer", tmp_path)]
    assert sorted(names) == ["X1/XM1", "X2/XM1", "XM9"]


def test_cell_that_instantiates_itself_fails(tmp_path):
    (tmp_path / "loop.spice").write_text(".subckt loop A\nX1 A loop\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="instantiates itself"):
        junctions.schematic_devices("loop", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        junctions.schematic_devices("prim_switch_pair", tmp_path)

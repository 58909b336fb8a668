# ----------------------------------------------------------------------------
# test_native.py   native devices, LVTN rules and their sign-off
# ----------------------------------------------------------------------------
import json
import subprocess
import textwrap

import klayout.db as db
import pytest

from licop import build, draw, junctions, schematic, tech
from licop.draw import DrawError
from licop.primitives import moscap, mos, series_pair

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

SWITCH = (NFET, 0.42, 0.5)
LOW = (NATIVE, 0.42, 1.0)


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def gates(canvas):
    return (region(canvas, "diff") & region(canvas, "poly")).merged()


def units(value):
    return draw.on_grid(value)


# ============================================================================
# Rules
# ============================================================================

# SkyWater periphery rules, as the kit's KLayout deck (sky130A.lydrc) has them
@pytest.mark.parametrize("name, value", [
    ("lvtn.width",          0.38),
    ("lvtn.space",          0.38),
    ("lvtn.gate_space",     0.18),
    ("lvtn.gate_space_sd",  0.235),
    ("lvtn.gate_enclosure", 0.18),
    ("lvtn.min_area",       0.265),
])
def test_lvtn_rules(name, value):
    assert tech.rule(name) == value


def test_native_gap_by_hand():
    # lvtn.4b past the native gate, then lvtn.3b to the other one
    assert series_pair.native_gap() == pytest.approx(0.18 + 0.235)


# ============================================================================
# Single device
# ============================================================================

@pytest.mark.parametrize("nf, gate_side", [(1, "top"), (3, "bottom")])
def test_lvtn_encloses_the_gates_by_the_rule(canvas, nf, gate_side):
    mos.draw(canvas, NATIVE, 0.42, 1.0, nf=nf, gate_side=gate_side)
    lvtn = region(canvas, "lvtn")
    assert lvtn.count() == 1
    enclosure = units(tech.rule("lvtn.gate_enclosure"))
    assert lvtn.enclosing_check(gates(canvas), enclosure).is_empty()
    assert not lvtn.enclosing_check(gates(canvas), enclosure + 5).is_empty()


def test_lvtn_leaves_the_outer_strips_partly_bare(canvas):
    device = mos.draw(canvas, NATIVE, 0.42, 1.0)
    x1, _, x2, _ = device.lvtn
    assert x1 > device.diff[0]
    assert x2 < device.diff[2]


def test_thick_oxide_device_gets_no_lvtn(canvas):
    device = mos.draw(canvas, NFET, 0.42, 1.0)
    assert device.lvtn is None
    assert region(canvas, "lvtn").is_empty()


# ============================================================================
# Series pair
# ============================================================================

def common_strip(canvas):
    """Length along x of the diffusion between the two gates."""
    found = sorted(gates(canvas).each(), key=lambda gate: gate.bbox().left)
    return (found[1].bbox().left - found[0].bbox().right) * draw.DBU


@pytest.mark.parametrize("first, second", [(SWITCH, LOW), (LOW, SWITCH)])
def test_native_in_a_series_pair_keeps_lvtn_3b(canvas, first, second):
    series_pair.draw(canvas, first, second)
    assert common_strip(canvas) == pytest.approx(series_pair.native_gap())
    lvtn = region(canvas, "lvtn")
    other = gates(canvas).outside(lvtn)
    assert other.count() == 1
    space = units(tech.rule("lvtn.gate_space_sd"))
    assert lvtn.separation_check(other, space).is_empty()
    assert not lvtn.separation_check(other, space + 5).is_empty()
    assert build.lvtn_problems(canvas) == []


@pytest.mark.parametrize("first, second", [
    (SWITCH, SWITCH), (LOW, LOW), (SWITCH, (NFET, 0.42, 1.0)),
])
def test_equal_kinds_share_a_plain_strip(canvas, first, second):
    series_pair.draw(canvas, first, second)
    assert common_strip(canvas) == pytest.approx(mos.SD)


# the jog and the LVTN gap both ask for a longer strip; the larger wins
@pytest.mark.parametrize("first, second", [
    ((NATIVE, 1.5, 1.0), (NFET, 0.42, 2.0)),
    ((NFET, 0.42, 2.0), (NATIVE, 1.5, 1.0)),
    ((NFET, 1.5, 0.6), (NATIVE, 0.42, 1.0)),
])
def test_unequal_widths_keep_both_rules(canvas, first, second):
    series_pair.draw(canvas, first, second)
    assert common_strip(canvas) >= series_pair.native_gap() - 1e-9
    assert build.lvtn_problems(canvas) == []


@pytest.mark.parametrize("first, second", [(SWITCH, LOW), (LOW, SWITCH), (LOW, (NATIVE, 1.0, 2.0))])
def test_length_matches_the_drawing(canvas, first, second):
    series_pair.draw(canvas, first, second)
    assert region(canvas, "diff").bbox().width() * draw.DBU == \
        pytest.approx(series_pair.length(first, second))


def test_stacked_native_pair_has_one_lvtn(canvas):
    series_pair.switch_pair(canvas, LOW, LOW, stacked=True)
    assert region(canvas, "lvtn").count() == 1
    assert build.lvtn_problems(canvas) == []


# ============================================================================
# Cell checks
# ============================================================================

def test_lvtn_check_finds_a_gate_too_close(canvas):
    first = mos.draw(canvas, NATIVE, 0.42, 1.0)
    mos.draw(canvas, NFET, 0.42, 0.5, x=round(first.diff[2] - mos.SD, 6), skip=(0,))
    problems = build.lvtn_problems(canvas)
    assert any(problem.startswith("lvtn.3a") for problem in problems)
    assert any(problem.startswith("lvtn.3b") for problem in problems)


def two_rows(canvas):
    """Two native devices whose LVTN stands 0.21 um apart."""
    mos.draw(canvas, NATIVE, 0.42, 1.0, gate_side="bottom")
    mos.draw(canvas, NATIVE, 0.42, 1.0, y=0.99)


def test_lvtn_check_finds_a_narrow_gap(canvas):
    two_rows(canvas)
    assert any(problem.startswith("lvtn.2") for problem in build.lvtn_problems(canvas))


def test_lvtn_check_finds_a_gate_partly_covered(canvas):
    device = mos.draw(canvas, NFET, 0.42, 1.0)
    gate = device.gates[0]
    canvas.box("lvtn", gate[0] - 0.5, -0.5, gate[0] + 0.5, 1.0)
    problems = build.lvtn_problems(canvas)
    assert any("partly under LVTN" in problem for problem in problems)


def test_lvtn_check_finds_a_small_piece(canvas):
    canvas.box("lvtn", 0.0, 0.0, 0.5, 0.5)
    assert any(problem.startswith("lvtn.13") for problem in build.lvtn_problems(canvas))


def test_clean_joins_the_lvtn_of_two_rows(canvas):
    two_rows(canvas)
    build.clean(canvas)
    assert region(canvas, "lvtn").count() == 1
    assert build.lvtn_problems(canvas) == []


# the capacitors stand diff.space apart, which leaves 0.52 um of LVTN gap open
def test_clean_keeps_a_legal_gap_open(layout):
    canvas = moscap.cap_pair(layout, "caps", 3.0, 3.0, device=NATIVE)
    build.clean(canvas)
    lvtn = region(canvas, "lvtn")
    assert lvtn.count() == 2
    assert lvtn.space_check(units(0.52)).is_empty()
    assert not lvtn.space_check(units(0.52) + 5).is_empty()


def test_clean_refuses_a_native_gate_too_close(canvas):
    first = mos.draw(canvas, NATIVE, 0.42, 1.0)
    mos.draw(canvas, NFET, 0.42, 0.5, x=round(first.diff[2] - mos.SD, 6), skip=(0,))
    with pytest.raises(DrawError, match="breaks the LVTN rules"):
        build.clean(canvas)


# ============================================================================
# Sign-off of a native series pair
# ============================================================================

# (model, w, l) of each device, and its (area, perimeter) on the outer and
# the shared strip: 0.29 um and 0.415 um long, the shared one split in two
OUTER = (0.1218, 1.42)
SHARED = (0.08715, 0.835)
PAIRS = {"native_second": (SWITCH, LOW), "native_first": (LOW, SWITCH)}
NETS = ("X", "S1", "N1", "S2", "N2")


def pair_schematic(name, first, second):
    def line(device, nodes, drain, source):
        model, w, l = device
        return (f"{nodes} VSS {model} w={w:g} l={l:g} nf=1\n"
                f"+ ad={drain[0]:g} as={source[0]:g} pd={drain[1]:g} ps={source[1]:g}")

    return textwrap.dedent(f"""\
        * {name}
        .subckt {name} X S1 N1 S2 N2 VSS
        XS1 {line(first, "X S1 N1", OUTER, SHARED)}
        XS2 {line(second, "N1 S2 N2", SHARED, OUTER)}
        .ends
        """)


CONFIG = """\
kind = "analog"
kit  = "sky130"

[library]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
"""


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    """A throw-away project with both pairs, after signoff's drc and lvs."""
    root = tmp_path_factory.mktemp("native")
    (root / "cells").mkdir()
    (root / "build" / "gds").mkdir(parents=True)
    (root / "signoff").mkdir()
    config = CONFIG
    for name, (first, second) in PAIRS.items():
        (root / "cells" / f"{name}.spice").write_text(pair_schematic(name, first, second))
        canvas = series_pair.cell(draw.new_layout(), name, first, second, NETS)
        build.clean(canvas)
        draw.write(canvas, root / "build" / "gds" / f"{name}.gds")
        config += f'\n[[cell]]\nname  = "{name}"\nports = "X S1 N1 S2 N2 VSS"\n'
    (root / "signoff" / "native.toml").write_text(config)
    run = subprocess.run(["signoff", "run", "signoff/native.toml", "--only", "drc,lvs"],
                         cwd=root, capture_output=True, text=True, timeout=600)
    report = root / "build" / "signoff" / "native" / "report.json"
    assert report.is_file(), run.stdout + run.stderr
    return root, json.loads(report.read_text())


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_native_pair_junctions_match(signed, name):
    root, _ = signed
    devices = junctions.schematic_devices(name, root / "cells")
    assert junctions.compare(devices, junctions.measure_gds(root / "build" / "gds" /
                                                           f"{name}.gds")) == []


# signoff's drc is the KLayout deck and Magic's full rules together
@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_native_pair_passes_signoff(signed, check):
    _, report = signed
    found = report["checks"][check]
    assert found["status"] == "pass", found
    names = {item["name"].split("/")[0] for item in found["items"]}
    assert names == set(PAIRS)


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_native_pair_extracts_the_native_model(signed, name):
    root, _ = signed
    netlist = (root / "build" / "signoff" / "native" / "cells" / name / "flat.spice").read_text()
    models = [line.split()[5] for line in netlist.splitlines() if line.startswith("X")]
    assert sorted(models) == sorted([NATIVE, NFET])


def test_pair_schematic_reads_back(tmp_path):
    (tmp_path / "native_second.spice").write_text(pair_schematic("native_second", SWITCH, LOW))
    cell = schematic.load("native_second", tmp_path)
    assert cell.device("XS2").model == NATIVE
    assert cell.device("XS1").size("as") == pytest.approx(SHARED[0])

# ----------------------------------------------------------------------------
# test_rowdriver_layout.py   row-driver row and column layouts
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from licop import build, draw, junctions, schematic, tech
from licop.blocks import rowdriver, strip
from licop.draw import DrawError
from licop.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CELLS = schematic.CELLS
NAMES = ("rowdrv_row", "rowdrv16_shared", "rowdrv16_split")
FAULT = ROOT / "tests" / "faults" / "rail_merge_layout.patch"
ROWS = rowdriver.ROWS


def labels(path):
    """Text of every pin label in the top cell, by metal."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = {}
    for metal in ("met1", "met2"):
        index = layout.find_layer(*tech.LAYERS[f"{metal}_label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


def copy_cells(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in NAMES:
        shutil.copy(CELLS / f"{name}.spice", folder / f"{name}.spice")
    return folder


def merged_copy(folder):
    """The split schematic with group B's chain and rows moved onto C's row nodes."""
    copy_cells(folder)
    path = folder / "rowdrv16_split.spice"
    text = path.read_text()
    renamed = re.sub(r"\bVSSB_(\d+)\b", r"VSSC_\1", text)
    assert renamed != text
    path.write_text(renamed)
    return folder


def edit(folder, name, old, new, count=1):
    path = folder / f"{name}.spice"
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {name}.spice"
    path.write_text(text.replace(old, new, count))


def bridge_nodes(plan):
    found = {}
    for inner, outer, node in rowdriver.bridges(plan):
        found.setdefault((inner, outer), []).append(node)
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rowdrv")
    return {name: build.build(name, folder) for name in NAMES}


@pytest.fixture
def cells(tmp_path):
    return copy_cells(tmp_path)


# ============================================================================
# Builders and pins
# ============================================================================

@pytest.mark.parametrize("name", NAMES)
def test_builder_writes_one_top_cell(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]


@pytest.mark.parametrize("name", NAMES)
def test_every_port_has_a_pin_and_every_pin_is_a_port(built, name):
    ports = schematic.load(name).ports
    found = labels(built[name])
    assert set(found) == set(ports)


def test_row_pins_sit_on_their_metals(built):
    found = labels(built["rowdrv_row"])
    for line in rowdriver.LINES:
        assert found[line] == {"met2"}
        assert found[f"{line}IN"] == {"met2"}
    for rail in rowdriver.BUNDLE + ("VSUB",):
        assert found[rail] == {"met1"}


def test_column_is_sixteen_rows_at_the_pixel_step(built):
    layout = db.Layout()
    layout.read(str(built["rowdrv16_split"]))
    top = layout.top_cells()[0]
    rows = [instance.trans.disp.y * draw.DBU for instance in top.each_inst()]
    assert len(rows) == ROWS
    assert sorted(rows) == pytest.approx([row * rowdriver.pitch() for row in range(ROWS)])


def test_row_junctions_match_its_schematic(built):
    assert junctions.check("rowdrv_row", built["rowdrv_row"]) == []


def test_column_draws_every_device_of_every_row(built):
    gates = junctions.measure_gds(built["rowdrv16_shared"])
    devices = schematic.load("rowdrv_row").devices
    assert len(gates) == ROWS * len(devices)


def test_markers_cover_one_segment_per_rail_and_row(built):
    layout = db.Layout()
    layout.read(str(built["rowdrv16_split"]))
    top = layout.top_cells()[0]
    index = layout.find_layer(*tech.LAYERS["met1_res"])
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    assert len(boxes) == ROWS * len(rowdriver.BUNDLE)
    lengths = {round(box.height() * draw.DBU, 6) for box in boxes}
    assert lengths == {rowdriver.segment_length()}


# ============================================================================
# Bridges from the schematic
# ============================================================================

def test_shared_bridges_all_three_chains_at_every_node():
    plan = rowdriver.read_column("rowdrv16_shared")
    every = list(range(ROWS + 1))
    assert bridge_nodes(plan) == {("VSSC", "VSSB"): every, ("VSSB", "VSSA"): every}


def test_split_bridges_nothing():
    assert rowdriver.bridges(rowdriver.read_column("rowdrv16_split")) == []


def test_merged_schematic_bridges_b_and_c_at_the_row_nodes_only(tmp_path):
    folder = merged_copy(tmp_path)
    plan = rowdriver.read_column("rowdrv16_split", folder)
    assert bridge_nodes(plan) == {("VSSC", "VSSB"): list(range(1, ROWS + 1))}


def test_merged_layout_draws_the_bridges_between_b_and_c(tmp_path):
    folder = merged_copy(tmp_path / "cells")
    path = build.build("rowdrv16_split", tmp_path / "gds", folder)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*tech.LAYERS["met1"])
    pieces = [shape.bbox() for shape in top.shapes(index).each()]
    assert len(pieces) == ROWS
    assert min(box.bottom for box in pieces) > 0
    assert set(labels(path)) == set(schematic.load("rowdrv16_split", folder).ports)


def test_chains_that_skip_the_one_between_cannot_be_bridged(cells):
    text = (cells / "rowdrv16_split.spice").read_text()
    (cells / "rowdrv16_split.spice").write_text(re.sub(r"\bVSSA_(\d+)\b", r"VSSC_\1", text))
    plan = rowdriver.read_column("rowdrv16_split", cells)
    with pytest.raises(DrawError, match="no bridge can cross it"):
        rowdriver.bridges(plan)


# ============================================================================
# Schematics that must be refused
# ============================================================================

@pytest.mark.parametrize("name", NAMES)
def test_missing_schematic_fails(tmp_path, name):
    with pytest.raises(SchematicError, match="no schematic"):
        build.build(name, tmp_path / "gds", tmp_path)


def test_column_without_its_row_schematic_fails(cells):
    (cells / "rowdrv_row.spice").unlink()
    with pytest.raises(SchematicError, match="no schematic"):
        build.build("rowdrv16_split", cells / "gds", cells)


def test_column_without_ends_fails(cells):
    edit(cells, "rowdrv16_split", ".ends", "")
    with pytest.raises(SchematicError, match="has no .ends"):
        build.build("rowdrv16_split", cells / "gds", cells)


def test_broken_chain_fails(cells):
    edit(cells, "rowdrv16_split", "RVSSB_5  VSSB_4", "RVSSB_5  VSSB_9")
    with pytest.raises(SchematicError, match="RVSSB_5 starts on VSSB_9"):
        build.build("rowdrv16_split", cells / "gds", cells)


def test_missing_segment_fails(cells):
    path = cells / "rowdrv16_shared.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("RVPC_7 ")) + "\n")
    with pytest.raises(SchematicError, match="VPC chain needs one segment per row"):
        build.build("rowdrv16_shared", cells / "gds", cells)


def test_row_pin_off_its_chain_fails(cells):
    # the resistors alone are moved onto C's nodes, so the rows still take VSSB_r
    path = cells / "rowdrv16_split.spice"
    lines = [re.sub(r"\bVSSB_(\d+)\b", r"VSSC_\1", line) if line.startswith("RVSSB") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SchematicError, match="XROW0 takes VSSB from VSSB_0"):
        build.build("rowdrv16_split", cells / "gds", cells)


@pytest.mark.parametrize("length, fails", [(13.47, False), (13.475, True), (13.465, True)])
def test_segment_length_must_give_the_pixel_step(cells, length, fails):
    path = cells / "rowdrv16_split.spice"
    path.write_text(path.read_text().replace("l=13.47", f"l={length:g}"))
    if fails:
        with pytest.raises(SchematicError, match="the pixel's step is 14.47 um"):
            rowdriver.read_column("rowdrv16_split", cells)
    else:
        assert rowdriver.read_column("rowdrv16_split", cells).pitch == rowdriver.pitch()


def test_unequal_segments_in_one_chain_fail(cells):
    edit(cells, "rowdrv16_split", "RVDD_3  VDD_2     VDD_3     sky130_fd_pr__res_generic_m1 w=2",
         "RVDD_3  VDD_2     VDD_3     sky130_fd_pr__res_generic_m1 w=3")
    with pytest.raises(SchematicError, match="the VDD segments differ"):
        rowdriver.read_column("rowdrv16_split", cells)


def test_foreign_element_fails(cells):
    edit(cells, "rowdrv16_split", ".ends", "RX VDD VSSA 1k\n.ends")
    with pytest.raises(SchematicError, match="neither"):
        rowdriver.read_column("rowdrv16_split", cells)


@pytest.mark.parametrize("wider", ["rowdrv16_shared", "rowdrv16_split"])
def test_row_refuses_columns_of_unequal_widths(cells, wider):
    path = cells / f"{wider}.spice"
    path.write_text(path.read_text().replace("w=2 l=", "w=2.5 l="))
    with pytest.raises(SchematicError, match="different strap widths"):
        build.build("rowdrv_row", cells / "gds", cells)


def test_row_device_of_two_fingers_fails(cells):
    edit(cells, "rowdrv_row", "w=4 l=0.5 nf=1", "w=4 l=0.5 nf=2")
    with pytest.raises(SchematicError, match="XRSTP4 .*nf=2"):
        build.build("rowdrv_row", cells / "gds", cells)


def test_row_nmos_body_off_the_substrate_fails(cells):
    edit(cells, "rowdrv_row", "RSTIN   VSSC   VSUB", "RSTIN   VSSC   VSSC")
    with pytest.raises(SchematicError, match="body must be VSUB"):
        build.build("rowdrv_row", cells / "gds", cells)


def test_garbled_row_size_fails(cells):
    edit(cells, "rowdrv_row", "w=0.42 l=0.5 nf=1", "w=0.4x l=0.5 nf=1")
    with pytest.raises(SchematicError, match="cannot read the number"):
        build.build("rowdrv_row", cells / "gds", cells)


# ============================================================================
# Floorplan limits
# ============================================================================

def _resized(name, w):
    _, devices = rowdriver.row_devices()
    return [replace(device, params={**device.params, "w": w}) if device.name == name else device
            for device in devices]


@pytest.mark.parametrize("w, fits", [(5.84, True), (5.845, False)])
def test_bands_fit_the_row_up_to_the_ring(w, fits):
    devices = _resized("XRSTP4", w)
    if fits:
        assert rowdriver._bands(devices, rowdriver.pitch())["VBOOST"] == pytest.approx(7.785)
    else:
        with pytest.raises(DrawError, match="the row's bands reach"):
            rowdriver._bands(devices, rowdriver.pitch())


# the widest VBOOST device sets its band wherever it stands in the list
def test_band_height_follows_the_widest_device_in_either_order():
    _, devices = rowdriver.row_devices()
    wide = next(device for device in devices if device.name == "XRSTP4")
    others = [device for device in devices if device is not wide]
    early = others[:2] + [wide] + others[2:]
    late = others + [wide]
    bands = [rowdriver._bands(order, rowdriver.pitch()) for order in (early, late)]
    assert bands[0] == bands[1]
    narrow = [replace(device, params={**device.params, "w": 0.42})
              if device is wide else device for device in late]
    assert rowdriver._bands(narrow, rowdriver.pitch()) == bands[0]
    too_wide = [replace(device, params={**device.params, "w": 6.0})
                if device is wide else device for device in early]
    with pytest.raises(DrawError, match="the row's bands reach"):
        rowdriver._bands(too_wide, rowdriver.pitch())


def _pmos(name, l):
    return schematic.Device(name, ["D", "G", "VDD", "VDD"], "sky130_fd_pr__pfet_g5v0d10v5",
                            {"w": 1.0, "l": l})


# the sixth PMOS ends exactly TAP_REACH from the tap, or 5 nm past it
@pytest.mark.parametrize("l, taps", [(1.83, 1), (1.835, 2)])
def test_well_tap_is_repeated_past_its_reach(l, taps):
    devices = [_pmos(f"XP{index}", 0.5) for index in range(5)] + [_pmos("XP5", l)]
    slots = rowdriver._slots(devices, 0.0)
    assert sum(slot.device is None for slot in slots) == taps


def test_every_pmos_lies_within_reach_of_its_own_tap():
    _, devices = rowdriver.row_devices()
    last = {}
    for slot in rowdriver._slots(devices, 0.0):
        if slot.device is None:
            last[slot.well] = slot.x
        elif slot.well:
            assert slot.x + slot.length - last[slot.well] <= rowdriver.TAP_REACH + 1e-9


@pytest.mark.parametrize("count, fits", [(3, True), (4, False)])
def test_signal_tracks_run_out(count, fits):
    spans = [(f"N{index}", 0.0, 5.0) for index in range(count)]
    if fits:
        assert sorted(strip.pack(spans, [1.0, 1.5, 2.0], "row").values()) == [1.0, 1.5, 2.0]
    else:
        with pytest.raises(DrawError, match="more than the 3 met2 tracks"):
            strip.pack(spans, [1.0, 1.5, 2.0], "row")


@pytest.mark.parametrize("gap, levels", [(0.14, 1), (0.135, 2)])
def test_spans_share_a_track_at_met2_spacing(gap, levels):
    spans = [("A", 0.0, 1.0), ("B", 1.0 + gap, 2.0)]
    assert len(set(strip.pack(spans, [1.0, 1.5], "row").values())) == levels


# ============================================================================
# Layout fault
# ============================================================================

def test_fault_patch_says_what_catches_it():
    head = "\n".join(FAULT.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head
    assert "lvs must catch it" in head
    assert re.findall(r"^\+\+\+ b/(\S+)", FAULT.read_text(), re.M) == ["licop/blocks/rowdriver.py"]


def test_fault_patch_bridges_b_to_c_in_the_split_layout(tmp_path):
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")
    root = shutil.copytree(ROOT, tmp_path / "copy", ignore=ignore)
    run = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(FAULT)], cwd=root,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "offset" not in run.stdout, run.stdout + run.stderr
    script = ("from licop import build\n"
              "import klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(str(build.build('rowdrv16_split', 'build/gds')))\n"
              "top = layout.top_cells()[0]\n"
              "print(top.shapes(layout.find_layer(68, 20)).size())\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert int(run.stdout) == ROWS

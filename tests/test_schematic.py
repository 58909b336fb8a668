# ----------------------------------------------------------------------------
# test_schematic.py   subcircuit reader and the cell schematics
# ----------------------------------------------------------------------------
import pytest

from licop import schematic, tech
from licop.primitives import mimcap, photodiode, polyres, strap
from licop.schematic import SchematicError

CELL_NAMES = sorted(path.stem for path in schematic.CELLS.glob("*.spice"))

SAMPLE = """\
* sample cell
.subckt other A B
R9 A B sky130_fd_pr__res_generic_m1 w=2 l=3
.ends
.SUBCKT sample IN OUT VSS   $ ports
* the switch
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=1u l=0.5
* between the continuation lines
+ nf=2 $ two fingers
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
R1 IN OUT sky130_fd_pr__res_generic_m1 w=1 l=2meg
.ENDS sample
"""


def write(folder, name, text):
    (folder / f"{name}.spice").write_text(text)
    return folder


# ============================================================================
# Parser
# ============================================================================

def test_parse_reads_ports_and_devices():
    cell = schematic.parse(SAMPLE, "sample")
    assert cell.name == "sample"
    assert cell.ports == ["IN", "OUT", "VSS"]
    assert [device.name for device in cell.devices] == ["XM1", "R1"]


def test_parse_joins_continuation_lines():
    device = schematic.parse(SAMPLE, "sample").device("xm1")
    assert device.nodes == ["OUT", "IN", "VSS", "VSS"]
    assert device.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert sorted(device.params) == ["ad", "as", "l", "nf", "pd", "ps", "w"]
    assert device.size("nf") == 2
    assert device.size("ps") == pytest.approx(5.16)


def test_parse_reads_engineering_suffixes():
    cell = schematic.parse(SAMPLE, "sample")
    assert cell.device("XM1").size("w") == pytest.approx(1e-6)
    assert cell.device("XM1").size("l") == pytest.approx(0.5)
    assert cell.device("R1").size("l") == pytest.approx(2e6)


@pytest.mark.parametrize("text, value", [
    ("1",     1.0),
    ("0.5",   0.5),
    (".5",    0.5),
    ("-2",    -2.0),
    ("1e-3",  1e-3),
    ("1E3",   1e3),
    ("3f",    3e-15),
    ("3p",    3e-12),
    ("3n",    3e-9),
    ("3u",    3e-6),
    ("3m",    3e-3),
    ("3M",    3e-3),
    ("3k",    3e3),
    ("3meg",  3e6),
    ("3MEG",  3e6),
])
def test_number_suffixes(text, value):
    assert schematic._number(text) == pytest.approx(value)


# the order of subcircuits in a file must not matter
def test_parse_picks_the_named_subcircuit_in_either_order():
    first = ".subckt a X Y\nR1 X Y res w=1 l=1\n.ends\n"
    second = ".subckt b P Q\nR2 P Q res w=2 l=2\n.ends\n"
    for text in (first + second, second + first):
        assert schematic.parse(text, "a").device("R1").size("w") == 1
        assert schematic.parse(text, "b").device("R2").size("w") == 2
        assert [device.name for device in schematic.parse(text, "a").devices] == ["R1"]


def test_parse_ignores_other_element_lines():
    text = ".subckt c A B\nC1 A B 1p\nXM1 A B A B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n"
    assert [device.name for device in schematic.parse(text, "c").devices] == ["XM1"]


# ============================================================================
# Bad input
# ============================================================================

def test_missing_subcircuit_fails():
    with pytest.raises(SchematicError, match="no subcircuit absent"):
        schematic.parse(SAMPLE, "absent")


def test_missing_ends_fails():
    text = SAMPLE.replace(".ENDS sample\n", "")
    with pytest.raises(SchematicError, match="sample has no .ends"):
        schematic.parse(text, "sample")


def test_missing_ends_before_another_subcircuit_fails():
    text = ".subckt a X Y\nR1 X Y res w=1 l=1\n.subckt b P Q\nR2 P Q res w=2 l=2\n.ends\n"
    with pytest.raises(SchematicError, match="a has no .ends"):
        schematic.parse(text, "a")


@pytest.mark.parametrize("value", ["abc", "1x", "1e", "-", "", "1mil", "w"])
def test_garbled_number_fails(value):
    text = SAMPLE.replace("w=1u", f"w={value}")
    with pytest.raises(SchematicError, match="cannot read the number"):
        schematic.parse(text, "sample")


@pytest.mark.parametrize("value", ["1.2.3", "."])
def test_garbled_decimal_point_fails(value):
    text = SAMPLE.replace("w=1u", f"w={value}")
    with pytest.raises(SchematicError):
        schematic.parse(text, "sample")


def test_instance_without_model_fails():
    text = ".subckt d A\nX1 A\n.ends\n"
    with pytest.raises(SchematicError, match="cannot read the instance line"):
        schematic.parse(text, "d")


def test_missing_size_fails():
    device = schematic.parse(SAMPLE, "sample").device("R1")
    with pytest.raises(SchematicError, match="device R1 has no mult"):
        device.size("mult")


def test_missing_device_fails():
    with pytest.raises(SchematicError, match="sample has no device XM2"):
        schematic.parse(SAMPLE, "sample").device("XM2")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        schematic.load("absent", tmp_path)


def test_load_reads_from_a_folder(tmp_path):
    write(tmp_path, "sample", SAMPLE)
    assert schematic.load("sample", tmp_path).ports == ["IN", "OUT", "VSS"]


# ============================================================================
# Transistor list
# ============================================================================

def test_mos_devices_keeps_transistors():
    cell = schematic.parse(SAMPLE, "sample")
    assert [device.name for device in schematic.mos_devices(cell)] == ["XM1"]


def test_mos_devices_rejects_an_unknown_transistor():
    text = SAMPLE.replace("sky130_fd_pr__nfet_g5v0d10v5", "nokit_nfet")
    with pytest.raises(ValueError, match="nokit_nfet"):
        schematic.mos_devices(schematic.parse(text, "sample"))


# ============================================================================
# Cell schematics
# ============================================================================

def is_mos(device):
    return device.model in tech.DEVICES or "fet" in device.model


def test_cells_folder_is_not_empty():
    assert "prim_moscap" in CELL_NAMES


@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_loads(name):
    cell = schematic.load(name)
    assert cell.name == name
    assert cell.ports
    assert cell.devices


@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_transistors_carry_junctions(name):
    for device in schematic.load(name).devices:
        if is_mos(device):
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                assert device.size(key) > 0, f"{name} {device.name} {key}"


# a cell may also instantiate another cell of the library
@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_models_are_drawn_by_licop(name):
    known = set(tech.DEVICES) | {strap.DEVICE, photodiode.DEVICE, mimcap.DEVICE,
                                 polyres.DEVICE} | set(CELL_NAMES)
    for device in schematic.load(name).devices:
        assert device.model in known, f"{name} {device.name} uses {device.model}"

# ----------------------------------------------------------------------------
# test_busres.py   strap and pad route resistance, kit and Magic
# ----------------------------------------------------------------------------
import math
import time
from pathlib import Path

import pytest

from licop import busres, spice
from licop.busres import BusResError
from licop.primitives import strap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "busres"
MINIMAL = CASES / "minimal.tech"

# strap segment at the pixel pitch
PITCH = 14.47
WIDTH = 4.0


def minimal_with(tmp_path, old, new):
    """minimal.tech with one line changed."""
    text = MINIMAL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "case.tech"
    path.write_text(text.replace(old, new))
    return path


# ============================================================================
# Eq. (4) and Eq. (5) at the study's sheet resistance
# ============================================================================

def test_study_segment():
    ohms = busres.resistance(busres.STUDY_SHEET, busres.STUDY_SEGMENT_LENGTH,
                             busres.STUDY_SEGMENT_WIDTH)
    assert round(ohms, 2) == 0.46


def test_study_route():
    ohms = busres.resistance(busres.STUDY_SHEET, busres.ROUTE_LENGTH, busres.ROUTE_WIDTH)
    assert round(ohms, 2) == 43.69


def test_route_geometry():
    assert (busres.ROUTE_LENGTH, busres.ROUTE_WIDTH, busres.ROUTE_LAYER) == (1800.0, 4.12, "met1")


@pytest.mark.parametrize("name", ["sheet", "length", "width"])
@pytest.mark.parametrize("value", [0, 0.0, -0.005, -1, math.nan, math.inf, -math.inf, True,
                                   "1.2", None])
def test_resistance_refuses(name, value):
    sizes = {"sheet": 0.1, "length": 5.5, "width": 1.2}
    sizes[name] = value
    with pytest.raises(BusResError):
        busres.resistance(sizes["sheet"], sizes["length"], sizes["width"])


@pytest.mark.parametrize("name", ["sheet", "length", "width"])
def test_resistance_takes_the_least_positive_value(name):
    sizes = {"sheet": 0.1, "length": 5.5, "width": 1.2}
    sizes[name] = 0.005
    assert busres.resistance(sizes["sheet"], sizes["length"], sizes["width"]) > 0


# ============================================================================
# Kit sheet resistance
# ============================================================================

def test_kit_met1():
    assert busres.sheet_resistance("met1") == pytest.approx(0.125)


def test_kit_route():
    assert round(busres.route_resistance(), 1) == 54.6


def test_kit_segment():
    ohms = busres.segment_resistance(PITCH, WIDTH)
    assert ohms == pytest.approx(0.125 * (PITCH - 2 * strap.PAD) / WIDTH)
    assert ohms == pytest.approx(0.125 * strap.segment_squares(PITCH, WIDTH))


@pytest.mark.parametrize("layer, milliohms", [("li", 12800), ("met1", 125), ("met2", 125),
                                              ("met3", 47), ("met4", 47), ("met5", 29)])
def test_kit_layers(layer, milliohms):
    assert busres.sheet_resistance(layer) == pytest.approx(milliohms / 1000)


@pytest.mark.parametrize("layer", sorted(busres.LAYERS))
def test_least_width_passes_and_less_fails(layer):
    least = busres.LAYERS[layer][2]
    assert busres.layer_resistance(layer, 10.0, least) > 0
    with pytest.raises(BusResError, match="below"):
        busres.layer_resistance(layer, 10.0, round(least - 0.005, 3))


@pytest.mark.parametrize("length", [0, -0.005, -10.0])
def test_layer_resistance_refuses_a_length(length):
    with pytest.raises(BusResError, match="length"):
        busres.layer_resistance("met1", length, 1.0)


@pytest.mark.parametrize("width", [0, -0.005, -1.0])
def test_layer_resistance_refuses_a_width(width):
    with pytest.raises(BusResError, match="width"):
        busres.layer_resistance("met1", 10.0, width)


# ============================================================================
# Segment limits
# ============================================================================

def test_shortest_segment_passes():
    ohms = busres.segment_resistance(4 * strap.PAD, 0.14)
    assert ohms == pytest.approx(0.125 * (2 * strap.PAD) / 0.14)


@pytest.mark.parametrize("length, width, match", [
    (4 * strap.PAD - 0.005, 0.14, "too short"),
    (PITCH, 0.135, "below"),
    (3.0, 3.005, "too short"),
    (14.471, WIDTH, "grid"),
    (PITCH, 4.001, "grid"),
    (0, WIDTH, "too short"),
    (-PITCH, WIDTH, "too short"),
    (PITCH, 0, "below"),
    (PITCH, -WIDTH, "below"),
])
def test_segment_refuses(length, width, match):
    with pytest.raises(BusResError, match=match):
        busres.segment_resistance(length, width)


def test_segment_as_wide_as_long_passes():
    assert busres.segment_resistance(3.0, 3.0) == pytest.approx(0.125 * 2.0 / 3.0)


# ============================================================================
# Technology file cases
# ============================================================================

@pytest.mark.parametrize("layer, milliohms", [("li", 12800), ("met1", 125), ("met2", 125),
                                              ("met3", 47), ("met4", 47)])
def test_minimal_case_reads_the_default_variant(layer, milliohms):
    assert busres.sheet_resistance(layer, MINIMAL) == pytest.approx(milliohms / 1000)


# the same two values in both orders, so the first style or the default
# variant is picked and not the smaller or larger value
@pytest.mark.parametrize("case, milliohms", [
    ("minimal.tech", 125),
    ("corner_first.tech", 125),
    ("two_styles.tech", 125),
    ("two_styles_swapped.tech", 999),
])
def test_order_of_styles_and_variants(case, milliohms):
    assert busres.sheet_resistance("met1", CASES / case) == pytest.approx(milliohms / 1000)


@pytest.mark.parametrize("case, match", [
    ("nokit.tech", "missing"),
    ("no_extract.tech", "no extract section"),
    ("no_resist.tech", "no resist line"),
    ("garbled_value.tech", "no sheet resistance"),
    ("duplicate.tech", "2 resist lines"),
    ("unterminated.tech", "no end"),
    ("garbled.tech", "not a section name"),
])
def test_bad_files_fail(case, match):
    path = CASES / case
    with pytest.raises(BusResError, match=match) as error:
        busres.sheet_resistance("met1", path)
    assert str(path) in str(error.value)
    assert "met1" in str(error.value)


def test_layer_without_a_resist_line_fails():
    with pytest.raises(BusResError, match="no resist line for allm5/metal5"):
        busres.sheet_resistance("met5", MINIMAL)


@pytest.mark.parametrize("value", ["12x5", "-125", "1e2", "1_25", "nan", "inf", ".125", "125.",
                                   "", "125 0.5 1", "125 half"])
def test_garbled_values_fail(tmp_path, value):
    path = minimal_with(tmp_path, "resist (allm1)/metal1               125",
                        f"resist (allm1)/metal1 {value}")
    with pytest.raises(BusResError, match="no sheet resistance"):
        busres.sheet_resistance("met1", path)


@pytest.mark.parametrize("value", ["0", "000", "0.0"])
def test_zero_value_fails(tmp_path, value):
    path = minimal_with(tmp_path, "resist (allm1)/metal1               125",
                        f"resist (allm1)/metal1 {value}")
    with pytest.raises(BusResError, match="0 milliohms"):
        busres.sheet_resistance("met1", path)


def test_least_value_passes(tmp_path):
    path = minimal_with(tmp_path, "resist (allm1)/metal1               125",
                        "resist (allm1)/metal1 1")
    assert busres.sheet_resistance("met1", path) == pytest.approx(0.001)


def test_corner_fraction_is_read_past(tmp_path):
    path = minimal_with(tmp_path, "resist (allm1)/metal1               125",
                        "resist (allm1)/metal1 125 0.5")
    assert busres.sheet_resistance("met1", path) == pytest.approx(0.125)


def test_wrong_plane_fails(tmp_path):
    path = minimal_with(tmp_path, "resist (allm1)/metal1               125",
                        "resist (allm1)/metal2 125")
    with pytest.raises(BusResError, match="on metal2, not metal1"):
        busres.sheet_resistance("met1", path)


def test_resist_line_before_the_style_fails(tmp_path):
    path = minimal_with(tmp_path, "extract\n", "extract\n resist (allm1)/metal1 125\n")
    with pytest.raises(BusResError, match="before the first style"):
        busres.sheet_resistance("met1", path)


@pytest.mark.parametrize("layer", ["met6", "metal1", "MET1", "m1", "", "nokit"])
def test_unknown_layer_fails(layer):
    with pytest.raises(BusResError, match="unknown layer") as error:
        busres.sheet_resistance(layer, MINIMAL)
    assert str(MINIMAL) in str(error.value)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BusResError, match="missing"):
        busres.sheet_resistance("met1")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BusResError, match="PDK_ROOT"):
        busres.route_resistance()


# ============================================================================
# Resistor networks
# ============================================================================

NETWORK = """\
* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell A B
{body}
.ends
"""


def network(body):
    return NETWORK.format(body=body)


@pytest.mark.parametrize("body, ohms", [
    ("R0 A B 0.437063", 0.437063),
    ("R0 B A 0.5", 0.5),
    ("R0 A n1 1\nR1 n1 B 2", 3.0),
    ("R0 A B 2\nR1 A B 2", 1.0),
    ("R0 A n1 1\nR1 n1 B 1\nR2 A n2 2\nR3 n2 B 2\nR4 n1 n2 5", 4 / 3),
    ("R0 A B 1\nR1 C D 7", 1.0),
    ("R0 a b 1", 1.0),
])
def test_network_resistance(body, ohms):
    assert busres.network_resistance(network(body), "cell", "A", "B") == pytest.approx(ohms)
    assert busres.network_resistance(network(body), "cell", "B", "A") == pytest.approx(ohms)


@pytest.mark.parametrize("text, match", [
    (network("R0 A B 0.4\nC0 A 0 1f"), "unparsed line"),
    (network("R0 A B"), "unparsed line"),
    (network("X0 A B res"), "unparsed line"),
    (network("R0 A B garbled"), "value"),
    (network("R0 A B 0"), "value"),
    (network("R0 A B -1"), "value"),
    (network("R0 A B nan"), "value"),
    (network("R0 A n1 1\nR1 n2 B 1"), "no resistor path"),
    (network("R0 A C 1"), "no resistor path"),
    (network(""), "no resistor"),
    (".subckt cell A B\nR0 A B 1\n", "no .ends"),
    ("R0 A B 1\n", "0 subcircuits"),
    (network("R0 A B 1") + network("R0 A B 1"), "2 subcircuits"),
])
def test_network_refuses(text, match):
    with pytest.raises(BusResError, match=match):
        busres.network_resistance(text, "cell", "A", "B")


def test_network_refuses_one_net_for_both_ends():
    with pytest.raises(BusResError, match="one net"):
        busres.network_resistance(network("R0 A B 1"), "cell", "A", "a")


# ============================================================================
# Magic extraction of a drawn segment
# ============================================================================

def test_magic_agrees_with_eq4(tmp_path):
    # extresist on the segment's met1 drawn without the resistor marker, so
    # the figure comes from the drawn metal and not from a res_generic_m1
    # device, which carries only its w and l. Magic places each port at its
    # pin's lower-left corner, so it reads one end pad more, about 4 % high.
    gds = busres.draw_segment(tmp_path / "bus_segment.gds", PITCH, WIDTH)
    start = time.monotonic()
    magic = busres.magic_resistance(gds, "bus_segment", "A", "B", tmp_path, timeout=20)
    assert time.monotonic() - start < 20
    expected = busres.segment_resistance(PITCH, WIDTH)
    assert spice.agrees(magic, expected, 0.10), f"Magic {magic} ohm, Eq. (4) {expected} ohm"


def test_magic_reads_a_narrower_segment_higher(tmp_path):
    wide = busres.draw_segment(tmp_path / "wide.gds", PITCH, WIDTH, cell="wide")
    narrow = busres.draw_segment(tmp_path / "narrow.gds", PITCH, 1.2, cell="narrow")
    wide_ohms = busres.magic_resistance(wide, "wide", "A", "B", tmp_path, timeout=20)
    narrow_ohms = busres.magic_resistance(narrow, "narrow", "A", "B", tmp_path, timeout=20)
    assert narrow_ohms / wide_ohms == pytest.approx(WIDTH / 1.2, rel=0.01)


def test_magic_missing_fails(monkeypatch, tmp_path):
    gds = busres.draw_segment(tmp_path / "bus_segment.gds", PITCH, WIDTH)
    monkeypatch.setenv("PATH", str(tmp_path / "nokit"))
    with pytest.raises(BusResError, match="magic not found"):
        busres.magic_resistance(gds, "bus_segment", "A", "B", tmp_path)


def test_magic_without_the_kit_fails(monkeypatch, tmp_path):
    gds = busres.draw_segment(tmp_path / "bus_segment.gds", PITCH, WIDTH)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BusResError, match="magicrc"):
        busres.magic_resistance(gds, "bus_segment", "A", "B", tmp_path)


def test_magic_without_the_layout_fails(tmp_path):
    with pytest.raises(BusResError, match="missing"):
        busres.magic_resistance(tmp_path / "nokit.gds", "bus_segment", "A", "B", tmp_path)


def test_magic_wrong_cell_fails(tmp_path):
    gds = busres.draw_segment(tmp_path / "bus_segment.gds", PITCH, WIDTH)
    with pytest.raises(BusResError):
        busres.magic_resistance(gds, "nokit", "A", "B", tmp_path, timeout=20)


def test_magic_wrong_port_fails(tmp_path):
    gds = busres.draw_segment(tmp_path / "bus_segment.gds", PITCH, WIDTH)
    with pytest.raises(BusResError, match="no resistor path"):
        busres.magic_resistance(gds, "bus_segment", "A", "C", tmp_path, timeout=20)


# ============================================================================
# Command line
# ============================================================================

def test_command_line_table(capsys, tmp_path):
    assert busres.main(["--width", "4", "--magic", "--out", str(tmp_path)]) == 0
    rows = {tuple(line.split()[:3]): line.split()[3:]
            for line in capsys.readouterr().out.splitlines() if line.startswith(("strap", "pad"))}
    assert rows[("strap", "segment", "study")] == ["0.100", "5.500", "1.200", "0.458"]
    assert rows[("pad", "route", "study")] == ["0.100", "1800.000", "4.120", "43.689"]
    assert rows[("strap", "segment", "kit")] == ["0.125", "13.470", "4.000", "0.421"]
    assert rows[("pad", "route", "kit")] == ["0.125", "1800.000", "4.120", "54.612"]
    assert rows[("strap", "segment", "magic")][:3] == ["-", "14.470", "4.000"]
    assert spice.agrees(float(rows[("strap", "segment", "magic")][3]), 0.421, 0.10)


def test_command_line_default_length_is_the_pixel_pitch():
    assert busres.pixel_pitch() == PITCH


@pytest.mark.parametrize("arguments, match", [
    (["--width", "4", "--tech", str(CASES / "nokit.tech")], "missing"),
    (["--width", "4", "--tech", str(CASES / "garbled_value.tech")], "no sheet resistance"),
    (["--width", "0.135"], "below"),
    (["--width", "4", "--length", "1.995"], "too short"),
])
def test_command_line_errors(capsys, arguments, match):
    assert busres.main(arguments) == 1
    captured = capsys.readouterr()
    assert match in captured.err
    assert captured.out == ""

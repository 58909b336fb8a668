# ----------------------------------------------------------------------------
# test_mimcap.py   MIM capacitor primitive
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from licop import draw, spice
from licop.draw import DrawError
from licop.primitives import mimcap



# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("w, l, message", [
    (0.995, 4, "capm.1"),
    (4, 0.995, "capm.1"),
    (4.002, 4, "grid"),
    (4, 4.0025, "grid"),
])
def test_refused_sizes(w, l, message):
    with pytest.raises(DrawError, match=message):
        mimcap.check(w, l)


def test_smallest_plate_holds_one_via():
    mimcap.check(1.0, 1.0)


def test_via_array_that_does_not_fit_is_refused(monkeypatch):
    monkeypatch.setattr(mimcap, "VIA3_INSET", 0.45)
    with pytest.raises(DrawError, match="via3"):
        mimcap.check(1.0, 1.0)


def test_wrong_kit_device_is_refused():
    with pytest.raises(DrawError, match="nokit_cap_mim"):
        mimcap.check(4, 4, device="nokit_cap_mim")


def test_via_array_keeps_its_inset_in_either_direction():
    canvas = mimcap.mimcap(draw.new_layout(), "c", 7.35, 3.1)
    vias = canvas.cell.dbbox_per_layer(canvas.layer("via3"))
    capm = canvas.cell.dbbox_per_layer(canvas.layer("capm"))
    assert vias.left - capm.left >= mimcap.VIA3_INSET - 1e-9
    assert capm.right - vias.right >= mimcap.VIA3_INSET - 1e-9
    assert vias.bottom - capm.bottom >= mimcap.VIA3_INSET - 1e-9
    assert capm.top - vias.top >= mimcap.VIA3_INSET - 1e-9


@pytest.mark.parametrize("space, message", [(0.195, "via3.2"), (0.2025, "grid")])
def test_via_space_under_the_rule_or_off_grid_is_refused(canvas, space, message):
    with pytest.raises(DrawError, match=message):
        mimcap.draw(canvas, 30, 30, via_space=space)


def test_thinner_via_array_keeps_its_pitch_and_inset(canvas):
    # 30 um less two 0.2 um insets holds 15 cuts at a 2 um pitch, 29.6 / 2 = 14.8 + 1
    mimcap.draw(canvas, 30, 30, via_space=1.8)
    region = canvas.region("via3").merged()
    assert region.count() == 15 * 15
    boxes = sorted({polygon.bbox().left for polygon in region.each()})
    assert {b - a for a, b in zip(boxes, boxes[1:])} == {2000}
    vias = canvas.cell.dbbox_per_layer(canvas.layer("via3"))
    assert vias.left >= mimcap.VIA3_INSET - 1e-9
    assert 30 - vias.right >= mimcap.VIA3_INSET - 1e-9


# ============================================================================
# Capacitance against the kit's model
# ============================================================================

def model_figures():
    """Capacitance per area and the growth of W and L, from the kit's model files."""
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    parameters = (root / "parameters_cap_nom.spice").read_text()
    number = r"([0-9.]+(?:[eE][+-]?[0-9]+)?)"
    area = float(re.search(r"sw_cap_mim_ca\s*=\s*\{" + number, parameters).group(1))
    grow = float(re.search(r"sw_cap_mim_dw\s*=\s*\{" + number, parameters).group(1))
    model = (root / "models_capacitors.spice").read_text()
    block = model[model.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    block = block[:block.index(".ends")]
    # the model's capacitance is area times wc times lc, with no perimeter
    # term, so the fringe figure is zero
    assert re.search(r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*", block)
    assert "wc = {w+sw_cap_mim_dw*1e6}" in block
    return area, grow * 1e6


def fringe_figure():
    """Fringe of a met4 edge over met3, F per um, from the kit's Magic technology file."""
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    found = re.search(r"(?m)^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+"
                      r"([0-9.]+)\s*$", path.read_text())
    assert found, f"{path} gives no fringe of metal4 over metal3"
    return float(found.group(1)) * 1e-18


def test_extracted_capacitance_matches_the_model(tmp_path, extract):
    netlist = extract("signoff/primitives.toml", "prim_mimcap")
    deck = f"""mim ac
.include {netlist}
VTOP top 0 DC 0 AC 1
XDUT top 0 prim_mimcap
.control
ac lin 1 1meg 1meg
let c = imag(-i(VTOP)) / (2 * pi * 1e6)
print c
.endc
.end
"""
    figures = spice.run(spice.compose(deck, "tt", 27), ("c",), folder=tmp_path)
    area, grow = model_figures()
    w = l = 4.0
    canvas = mimcap.mimcap(draw.new_layout(), "c", w, l)
    top = canvas.cell.dbbox_per_layer(canvas.layer("met4"))
    perimeter = 2 * (top.width() + top.height())
    fringe = perimeter * fringe_figure()
    hand = area * (w + grow) * (l + grow) + fringe
    # W and L without the model's growth read 7 % low and a plate counted
    # twice reads double, so 5 % catches both
    assert figures["c"] == pytest.approx(hand, rel=0.05, abs=0)
    assert abs((area * w * l + fringe) / hand - 1) > 0.05

# ----------------------------------------------------------------------------
# test_polyres.py   poly resistor chain primitive
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from licop import draw, schematic, spice
from licop.draw import DrawError
from licop.primitives import polyres


LENGTHS = [0.51, 24.77, 4.235, 4.315, 10.0, 10.0, 0.51, 7.0]
NODES = ["A", "B", None, "C", "D", None, "E", "F", "G"]


def drawn(lengths=LENGTHS, nodes=NODES, **options):
    canvas = draw.Canvas(draw.new_layout(), "chain")
    return canvas, polyres.draw(canvas, lengths, nodes, **options)


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def dbu(box):
    return db.Region(db.Box(*[draw.on_grid(draw.snap(value)) for value in box]))


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("lengths, message", [
    ([5, 0.505], r"lengths\[1\] = 0\.505 um is below 0\.51 um \(P\+ poly\.1a"),
    ([5.0025, 5], r"lengths\[0\] = 5\.0025 um is off the 0\.005 um grid"),
    ([], "at least one segment"),
])
def test_refused_lengths(lengths, message):
    with pytest.raises(DrawError, match=message):
        drawn(lengths, ["A"] * (len(lengths) + 1))


def test_shortest_segment_is_drawn():
    drawn([0.51], ["A", "B"])


@pytest.mark.parametrize("nodes", [["A", "B"], ["A", None, None, "B"]])
def test_wrong_node_count_is_refused(nodes):
    with pytest.raises(DrawError, match=f"nodes holds {len(nodes)} nets for 2 segments"):
        drawn([5, 5], nodes)


@pytest.mark.parametrize("nodes", [[None, "A", "B"], ["A", "B", None]])
def test_open_chain_end_is_refused(nodes):
    with pytest.raises(DrawError, match="end of the chain"):
        drawn([5, 5], nodes)


def test_wrong_kit_device_is_refused():
    with pytest.raises(DrawError, match="device 'nokit' is not sky130_fd_pr__res_high_po_0p35"):
        drawn([5, 5], ["A", None, "B"], device="nokit")


# ============================================================================
# Port contract
# ============================================================================

def test_pitch_keeps_poly_2():
    assert polyres.pitch() - polyres.WIDTH == pytest.approx(0.21, abs=1e-9)


def test_node_mcons_stand_apart():
    canvas, part = drawn(x=1.0, y=2.0)
    centres = sorted((box[0] + box[2]) / 2 for net, ports in part.ports.items()
                     for layer, box in ports if layer == "mcon")
    assert len(centres) == len([node for node in NODES if node])
    assert min(second - first for first, second in zip(centres, centres[1:])) >= 0.37 - 1e-9


def test_rising_line_meets_only_its_own_mcon():
    canvas, part = drawn(x=1.0, y=2.0)
    top = canvas.bbox()[3] + 1.0
    cuts = region(canvas, "mcon")
    assert cuts.count() == len(part.ports)
    for net, ports in part.ports.items():
        (mcon,) = [box for layer, box in ports if layer == "mcon"]
        (pad,) = [box for layer, box in ports if layer == "li"]
        assert pad[0] <= mcon[0] and pad[1] <= mcon[1] and mcon[2] <= pad[2] and mcon[3] <= pad[3]
        centre = (mcon[0] + mcon[2]) / 2
        line = dbu((centre - polyres.LINE / 2, mcon[1] - 0.06, centre + polyres.LINE / 2, top))
        assert (cuts & line).count() == 1, net


def test_chain_draws_no_met1():
    canvas, _ = drawn()
    assert region(canvas, "met1").is_empty()


def test_inner_nodes_take_the_chain_name():
    _, part = drawn(name="XQ")
    assert [device.nodes for device in part.devices][1:3] == [("B", "XQ_n2"), ("XQ_n2", "C")]
    assert [device.name for device in part.devices] == [f"XQ{index}" for index in range(8)]


def test_bodies_are_marked_at_their_length():
    canvas, part = drawn()
    marked = region(canvas, "poly_res") & region(canvas, "poly")
    assert marked.count() == len(LENGTHS)
    for device, length in zip(part.devices, LENGTHS):
        x1, y1, x2, y2 = device.box
        assert (round(x2 - x1, 6), round(y2 - y1, 6)) == (0.35, length)


# ============================================================================
# Resistance against the kit's model
# ============================================================================

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def model_figures():
    """Sheet resistances, head term, width terms and temperature terms of
    res_high_po at tt, from the kit's model files."""
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    parameters = (root / "parameters_res_nom.spice").read_text()
    sheet = float(re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{" + NUMBER,
                            parameters).group(1))
    head_scale = float(re.search(r"sw_poly_head_res\s*=\s*\{" + NUMBER, parameters).group(1))
    cd = (root / "parameters_fet_tt.spice").read_text()
    assert re.search(r"sw_polycd\s*=\s*\{0\.0\+corner_factor\*0\.0\}", cd)

    model = (root / "models_resistors.spice").read_text()
    block = model[model.index(".subckt  sky130_fd_pr__res_high_po "):]
    block = block[:block.index(".ends")]
    # the body is rsh over weff by leff and one head term sits at r0, so a
    # change to the model's form fails here rather than skew the figure
    assert "rbody_dw = {-0.001+sw_polycd*2e6}" in block
    assert "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}" in block
    assert "leff = {l+0.247}" in block
    assert "rhead r0 rb rhead_model w = {weff+0.1558} l = 1" in block
    assert "rbody rb r1 rbody_model w = {weff} l = {leff}" in block
    assert "rsh = {rhead_ps*sw_poly_head_res*" in block
    head = float(re.search(r"rhead_ps\s*=\s*" + NUMBER, block).group(1))
    tnom = float(re.search(r"tnom\s*=\s*" + NUMBER, block).group(1))
    tc1 = float(re.search(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*" + NUMBER,
                          model).group(1))
    tc2 = float(re.search(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*" + NUMBER,
                          model).group(1))
    return {"sheet": sheet, "head": head * head_scale, "dw": -0.001, "narrow": 0.0672,
            "grow": 0.247, "head_dw": 0.1558, "tnom": tnom, "tc1": tc1, "tc2": tc2}


def hand_resistance(lengths, temp=27, w=0.35):
    figures = model_figures()
    weff = w + figures["dw"] - figures["narrow"] * max(0.69 - w, 0)
    delta = temp - figures["tnom"]
    drift = 1 + figures["tc1"] * delta + figures["tc2"] * delta ** 2
    head = figures["head"] / (weff + figures["head_dw"])
    return sum(head + figures["sheet"] * (length + figures["grow"]) / weff * drift
               for length in lengths)


def test_hand_value_of_one_segment():
    # 5 um at 27 C: 717.6 ohm of head and 5220.5 ohm of body
    assert hand_resistance([5.0]) == pytest.approx(5938.0, abs=0.5)


def test_extracted_resistance_matches_the_model(tmp_path, extract):
    netlist = extract("signoff/primitives.toml", "prim_polyres")
    deck = f"""polyres dc
.include {netlist}
VR1 r1 0 DC 1
VR2 r2 0 DC 0
XDUT r1 r2 0 prim_polyres
.control
op
let r = 1 / -i(VR1)
print r
.endc
.end
"""
    figures = spice.run(spice.compose(deck, "tt", 27), ("r",), folder=tmp_path)
    lengths = [device.size("l") for device in schematic.load("prim_polyres").devices]
    hand = hand_resistance(lengths)
    assert figures["r"] == pytest.approx(hand, rel=0.02, abs=0)

    # a segment left out or a length doubled moves the figure well past 2 %
    shortest = sorted(lengths)
    assert abs(hand_resistance(shortest[1:]) / hand - 1) > 0.1
    assert abs(hand_resistance([2 * shortest[0]] + shortest[1:]) / hand - 1) > 0.1

# ----------------------------------------------------------------------------
# test_netlist.py   generated netlists against the hand schematics
# ----------------------------------------------------------------------------
import pytest

from licop import build, draw, netlist, schematic
from licop.draw import DrawError
from licop.primitives import guard_ring, moscap, mos
from licop.primitives.part import Device

PRIMITIVES = ["prim_moscap", "prim_cap_pair", "prim_switch_pair", "prim_sf_stack",
              "prim_series_pair", "prim_fingers_n", "prim_fingers_p", "prim_guard_ring",
              "prim_photodiode", "prim_strap_split", "prim_strap_joined", "prim_mimcap",
              "prim_polyres"]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps", "area", "perim")


def drawn(name):
    canvas = build.BUILDERS[name](draw.new_layout(), name)
    build.clean(canvas)
    return canvas


def generated(name):
    return schematic.parse(netlist.subckt(name, drawn(name)), name)


# ============================================================================
# Signed-off primitives
# ============================================================================

@pytest.mark.parametrize("name", PRIMITIVES)
def test_generated_ports_follow_the_schematic(name):
    assert generated(name).ports == schematic.load(name).ports


@pytest.mark.parametrize("name", PRIMITIVES)
def test_generated_devices_equal_the_schematic(name):
    hand = schematic.load(name)
    made = generated(name)
    assert sorted(device.name for device in made.devices) == \
        sorted(device.name for device in hand.devices)
    for device in hand.devices:
        twin = made.device(device.name)
        assert twin.model == device.model, device.name
        assert twin.nodes == device.nodes, device.name
        for key in KEYS:
            if key in device.params or key in twin.params:
                assert twin.params.get(key) == pytest.approx(device.params.get(key),
                                                             abs=1e-6), (device.name, key)


# 1 um wide, 0.29 um strips on both sides of one gate
def test_guarded_nmos_junctions_by_hand():
    (device,) = generated("prim_guard_ring").devices
    assert device.params["ad"] == pytest.approx(1 * 0.29)
    assert device.params["pd"] == pytest.approx(2 * (1 + 0.29))


def test_netlist_follows_a_size_of_ones_own():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "own", NFET, 2.35, 0.75)
    (device,) = schematic.parse(netlist.subckt("own", canvas), "own").devices
    assert (device.params["w"], device.params["l"]) == (2.35, 0.75)
    assert device.params["as"] == pytest.approx(2.35 * mos.SD)


def test_long_port_lists_wrap():
    ports = [f"PLATE_{index}" for index in range(40)]
    lines = netlist._wrapped(".subckt caps", ports)
    assert len(lines) > 1
    assert all(len(line) <= 78 for line in lines)
    text = "\n".join(lines + ["XM1 PLATE_0 PLATE_1 PLATE_2 PLATE_3 model w=1", ".ends"])
    assert schematic.parse(text, "caps").ports == ports


# ============================================================================
# Refusals
# ============================================================================

def test_cell_without_circuit_fails():
    canvas = draw.Canvas(draw.new_layout(), "bare")
    with pytest.raises(netlist.NetlistError, match="without a circuit"):
        netlist.subckt("bare", canvas)


@pytest.mark.parametrize("ports, message", [
    (["A", "B", "A"], "names A more than once"),
    ([], "at least one port"),
    (["A B"], "without spaces"),
    (["A", 3], "without spaces"),
])
def test_bad_port_lists_fail(ports, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.Circuit(ports)


def test_repeated_net_in_a_cell_fails():
    with pytest.raises(netlist.NetlistError, match="names A more than once"):
        moscap.moscap(draw.new_layout(), "twice", 1.0, 1.0, top="A", bottom="A")


def test_repeated_device_name_fails():
    device = Device("XM1", NFET, ("D", "G", "S"), (0, 0, 1, 1))
    with pytest.raises(netlist.NetlistError, match="XM1"):
        netlist.Circuit(["D", "G", "S"], [device, device])


def test_repeated_device_name_in_a_part_fails(canvas):
    with pytest.raises(DrawError, match="already holds a device named XC"):
        moscap.pair(canvas, 1.0, 1.0, names=("XC", "XC"))


def test_device_without_body_net_fails():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "nobody", NFET, 1.0, 0.5)
    canvas.circuit.substrate = None
    with pytest.raises(netlist.NetlistError, match="needs a substrate net"):
        netlist.subckt("nobody", canvas)


def test_device_over_no_gate_fails():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "moved", NFET, 1.0, 0.5)
    device = canvas.circuit.devices[0]
    canvas.circuit.devices = [Device(device.name, device.model, device.nodes,
                                     (50, 50, 51, 51), device.terminals)]
    with pytest.raises(netlist.NetlistError, match="0 drawn gates"):
        netlist.subckt("moved", canvas)


def test_gate_without_device_fails():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "stray", NFET, 1.0, 0.5)
    canvas.circuit.devices = []
    with pytest.raises(netlist.NetlistError, match="drawn gates with no device"):
        netlist.subckt("stray", canvas)


def test_drain_and_source_swapped_stay_apart():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "swap", NFET, 1.0, 0.5,
                                     nets=("D", "G", "S"))
    device = canvas.circuit.devices[0]
    drain, source = device.terminals
    canvas.circuit.devices = [Device(device.name, device.model, device.nodes, device.box,
                                     (drain, drain))]
    with pytest.raises(netlist.NetlistError, match="source"):
        netlist.subckt("swap", canvas)


def test_wrong_model_fails():
    canvas = guard_ring.guarded_nmos(draw.new_layout(), "model", NFET, 1.0, 0.5)
    device = canvas.circuit.devices[0]
    canvas.circuit.devices = [Device(device.name, "sky130_fd_pr__pfet_g5v0d10v5",
                                     device.nodes, device.box, device.terminals)]
    canvas.circuit.well = "VSS"
    with pytest.raises(netlist.NetlistError, match="is drawn as"):
        netlist.subckt("model", canvas)

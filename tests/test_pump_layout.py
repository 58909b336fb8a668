# ----------------------------------------------------------------------------
# test_pump_layout.py   pump floorplan, extracted device count and trim level
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from licop import pump_circuit, schematic, spice
from licop.blocks import pump
from licop.draw import DrawError
from licop.schematic import SchematicError
from test_polyres import hand_resistance

ROOT = Path(__file__).resolve().parent.parent
SOURCE = (ROOT / "cells" / "pump_boost.spice").read_text()

# MOS instances in the extracted pump when its sign-off was timed on two cores
# (doc/pump.rst section 5); more devices take the sign-off past its budget
MOS_CAP = 170


def variant(tmp_path, old, new):
    assert old in SOURCE, old
    (tmp_path / "pump_boost.spice").write_text(SOURCE.replace(old, new))
    return tmp_path


# ============================================================================
# Reading the schematic
# ============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9", "sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=9",
     "unit cells"),
    ("sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=256", "sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2.5",
     "no whole number"),
    ("XCAM1     a_d1     a_d1     VDD      VDD ", "XCAM1     a_d1     a_d1     VDD      a_d1 ",
     "well must be VDD or VBOOST"),
    ("XENIN     enb      EN       VSS      VSS ", "XENIN     enb      EN       VSS      EN  ",
     "body must be VSS"),
    ("XRBIAS    VDD      nbias    VSS", "XRBIAS    VDD      nbias    EN ", "body VSS"),
    ("XCKIN     clkb     CLK      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1",
     "XCKIN     clkb     CLK      VSS      VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=2",
     "nf=2"),
    ("XCRES     VBOOST   VSS      sky130_fd_pr__cap_mim_m3_1",
     "XCRES     VBOOST   VSS      nokit_cap_mim", "draws no nokit_cap_mim"),
])
def test_schematic_faults_are_refused(tmp_path, old, new, message):
    with pytest.raises(SchematicError, match=message):
        pump.read(variant(tmp_path, old, new))


def test_missing_port_is_refused(tmp_path):
    folder = variant(tmp_path, "VREF T0 T1 T2 T3", "VREF T0 T1 T2 T9")
    with pytest.raises(SchematicError, match="needs the ports T3"):
        pump.read(folder)


def test_resistor_loop_is_refused(tmp_path):
    folder = variant(tmp_path, "XRBIAS    VDD      nbias    VSS", "XRBIAS    nbias    nbias    VSS")
    with pytest.raises(SchematicError, match="loop"):
        pump.read(folder)


# ============================================================================
# Fingers and chains
# ============================================================================

def test_every_device_fits_its_band():
    plan = pump.read()
    assert all(finger.w <= pump.FINGER_MAX[finger.well] for finger in plan.fingers)
    assert len([finger for finger in plan.fingers if finger.name.startswith("XP1A_")]) == 8


@pytest.mark.parametrize("order", [(8, 0), (0, 8)])
def test_generator_writes_wide_devices_as_fingers_of_the_same_total(order):
    net = pump_circuit.Netlist()
    widths = {8: 254.88, 0: 0.42}
    for index in order:
        net.mos(f"M{index}", "d", "g", "s", "VBOOST", "p", widths[index], 0.5)
    found = {}
    for line in net.lines:
        if line.startswith("XM"):
            name = line.split()[0].split("_")[0]
            found.setdefault(name, []).append(float(line.split("w=")[1].split()[0]))
    assert found["XM8"] == pytest.approx([31.86] * 8, abs=1e-9)
    assert found["XM0"] == [0.42]


def test_device_wider_than_its_band_is_refused(tmp_path):
    old = "XP1A_0    VBOOST   G1A_g    s1_a     VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=31.86 "
    with pytest.raises(SchematicError, match="wider than its 32 um band"):
        pump.read(variant(tmp_path, old, old.replace("w=31.86", "w=32.5")))


def test_chains_hold_every_resistor_at_its_length():
    plan = pump.read()
    cell = schematic.load("pump_boost")
    resistors = {device.name: device.size("l") for device in cell.devices
                 if device.model == "sky130_fd_pr__res_high_po_0p35"}
    longest = pump.FINGER_MAX[None] - 2 * pump.polyres.HEAD
    drawn = {}
    for chain in plan.chains:
        assert max(chain.lengths) <= longest
        named = [index for index, node in enumerate(chain.nodes) if node]
        for name, (start, end) in zip(chain.names, zip(named, named[1:])):
            drawn[name] = sum(chain.lengths[start:end])
    assert drawn == pytest.approx(resistors, abs=1e-6)
    divider = next(chain for chain in plan.chains if "XRT7" in chain.names)
    taps = [node for node in divider.nodes if node]
    assert taps[0] in ("VSS", "VBOOST") and taps[-1] in ("VSS", "VBOOST")
    assert [node for node in taps if node.startswith("tap")] in (
        [f"tap{index}" for index in range(16)], [f"tap{index}" for index in range(15, -1, -1)])


# ============================================================================
# MIM array
# ============================================================================

def plan_with(flying, reservoir):
    mims = [pump.Mim(f"XCF{index}", f"s{index}", f"bot{index}", cells)
            for index, cells in enumerate(flying)]
    mims.append(pump.Mim("XCRES", "VBOOST", "VSS", reservoir))
    return pump.PumpPlan([], [], [], mims)


@pytest.mark.parametrize("flying", [(9, 4), (4, 9)])
def test_array_gives_each_capacitor_its_cells(flying):
    columns, owner = pump.array_shape(plan_with(flying, 40), 10 * (pump.UNIT + pump.UNIT_GAP))
    assert columns == 10
    counts = {}
    for mim in owner.values():
        counts[mim.name] = counts.get(mim.name, 0) + 1
    assert counts == {"XCF0": flying[0], "XCF1": flying[1], "XCRES": 40}
    # every capacitor reaches the bottom row, where its plates leave the array
    assert {mim.name for (column, row), mim in owner.items() if row == 0} == set(counts)
    # the larger flying capacitor sets the block side in either order
    assert max(column for (column, row), mim in owner.items() if mim.name.startswith("XCF")) == 5


def test_array_too_narrow_for_the_flying_capacitors_is_refused():
    with pytest.raises(DrawError, match="columns of unit cells"):
        pump.array_shape(plan_with((9, 9), 40), 5 * (pump.UNIT + pump.UNIT_GAP))


# ============================================================================
# Extracted pump
# ============================================================================

@pytest.fixture(scope="module")
def extracted(extract):
    return extract("signoff/pump.toml", "pump_boost")


def mos_count(text):
    return len(re.findall(r"(?im)^x\S*\s.*sky130_fd_pr__[np]fet_", text))


def test_mos_count_reads_instances_only():
    text = ("* x1 a b c d sky130_fd_pr__nfet_g5v0d10v5\n"
            "X1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
            "X2 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
            "X3 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n")
    assert mos_count(text) == 2


def test_extracted_pump_keeps_its_mos_budget(extracted):
    count = mos_count(extracted.read_text())
    assert count > 100, "the extracted pump lost its devices"
    assert count <= MOS_CAP


def divider_resistance(cell):
    """Resistance from VSS to each named node along the divider, from the
    extracted segments and the kit's model."""
    resistors = [device for device in cell.devices
                 if device.model == "sky130_fd_pr__res_high_po_0p35"]
    below, net, used = {"VSS": 0.0}, "VSS", set()
    while net != "VBOOST":
        step = [device for device in resistors
                if device.name not in used and net in device.nodes[:2]]
        if len(step) != 1:
            raise AssertionError(f"the divider forks or ends at {net}")
        device = step[0]
        used.add(device.name)
        far = device.nodes[1] if device.nodes[0] == net else device.nodes[0]
        below[far] = below[net] + hand_resistance([device.size("l")])
        net = far
    return below


def test_trimmed_level_follows_the_extracted_divider(extracted, tmp_path):
    # With CLK held high the latch follows comparator A, so go_a falls where
    # VBOOST crosses the level that the code sets. Code 8 selects tap 7, and a
    # tap off by one code moves the level by about 45 mV.
    below = divider_resistance(schematic.load("pump_boost", extracted.parent))
    hand = 1.5 * below["VBOOST"] / below["tap7"]
    step = 1.5 * below["VBOOST"] / below["tap6"] - hand
    deck = f"""pump trip level
.include {extracted}
VDD  vdd    0 3.3
VB   vboost 0 4.0
VEN  en     0 3.3
VCLK clk    0 3.3
VREF vref   0 1.5
VT0  t0     0 0
VT1  t1     0 0
VT2  t2     0 0
VT3  t3     0 3.3
XDUT vdd 0 vboost en clk vref t0 t1 t2 t3 pump_boost
.control
dc VB 3.7 4.3 1m
meas dc trip when v(xdut.go_a)=1.65 fall=1
.endc
.end
"""
    figures = spice.run(spice.compose(deck, "tt", 27), ("trip",), folder=tmp_path, timeout=600)
    assert 0.03 < step < 0.05
    assert figures["trip"] == pytest.approx(hand, abs=step / 2)

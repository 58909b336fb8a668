# ----------------------------------------------------------------------------
# test_review.py   primitive sizes that the design review fixed
# ----------------------------------------------------------------------------
import pytest

from licop import schematic

SOFT_RESET_GATE_AREA = 2.5


def gate_area(device):
    return device.size("w") * device.size("l")


def test_switch_pair_is_large_enough_for_the_dark_offset():
    # review finding R6: about 1 mV sigma needs 2.5 um2 of gate on each switch
    cell = schematic.load("prim_switch_pair")
    for name in ("XRST", "XTG"):
        assert gate_area(cell.device(name)) >= SOFT_RESET_GATE_AREA


def test_switch_pair_devices_are_identical():
    cell = schematic.load("prim_switch_pair")
    first, second = cell.device("XRST"), cell.device("XTG")
    assert (first.model, first.size("w"), first.size("l")) == \
        (second.model, second.size("w"), second.size("l"))


@pytest.mark.parametrize("device, w, l", [("XSF1", 1.5, 0.6), ("XPC", 0.42, 2.0)])
def test_sf_stack_has_the_pixel_sizes(device, w, l):
    part = schematic.load("prim_sf_stack").device(device)
    assert (part.size("w"), part.size("l")) == (w, l)


def test_moscap_is_three_by_three():
    part = schematic.load("prim_moscap").device("XM1")
    assert (part.size("w"), part.size("l")) == (3.0, 3.0)


def test_gate_area_fails_below_the_bound():
    small = schematic.Device("XRST", [], "sky130_fd_pr__nfet_g5v0d10v5", {"w": 0.42, "l": 5.95})
    assert gate_area(small) < SOFT_RESET_GATE_AREA

# ----------------------------------------------------------------------------
# test_pump_bench.py   pump bench load against charge sharing
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from licop import pump_circuit, schematic, spice

ROOT = Path(__file__).resolve().parent.parent
LOAD_PF = 128


def reservoir_pf():
    device = schematic.load("pump_boost").device("XCRES")
    side = device.size("w")
    assert device.size("l") == side
    cells = device.params.get("m", 1)
    return cells * pump_circuit.MIM_AREA_CAP * (side + pump_circuit.MIM_GROW) ** 2 * 1e12


def test_pd_reset_droop_is_charge_sharing():
    # The PD reset load (128 pF at 0 V) shares the reservoir's charge within a
    # few ns, faster than the pump can answer, so the least VBOOST is
    # C_res V0 / (C_res + 128 pF). The tolerance is checked to be under half
    # the step that a load of half or twice the stated one would make.
    text = (ROOT / "benches" / "pump.sp").read_text()
    netlist = text[:text.index(".control")]
    netlist = re.sub(r"(?m)^\.param vref=.*$",
                     ".param vref=1.5 b0=0 b1=0 b2=0 b3=1 vstart=4.0 preset=1 enable=1 loads=1",
                     netlist)
    netlist = netlist.replace(".include pump_clock.inc",
                              f".include {ROOT / 'benches' / 'pump_clock.inc'}")
    deck = netlist + """.control
tran 0.5n 0.62u 0 2n
meas tran before find v(vboost) at=0.499u
meas tran least min v(vboost) from=0.5u to=0.6u
.endc
.end
"""
    figures = spice.run(spice.compose(deck, "tt", 27, cells=("pump_boost",),
                                      params={"vdd": 3.3}),
                        ("before", "least"), timeout=900)
    reservoir = reservoir_pf()

    def shared(load):
        return reservoir * figures["before"] / (reservoir + load)

    tolerance = 0.1
    assert tolerance < min(shared(LOAD_PF / 2) - shared(LOAD_PF),
                           shared(LOAD_PF) - shared(2 * LOAD_PF)) / 2
    assert figures["least"] == pytest.approx(shared(LOAD_PF), abs=tolerance)

# ----------------------------------------------------------------------------
# test_pump_bench.py   pump bench load, pulse step and printed figures
# ----------------------------------------------------------------------------
import re
import tomllib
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


def bench_netlist(vstart, loads):
    """The circuit part of benches/pump.sp at code 8, without its runs."""
    text = (ROOT / "benches" / "pump.sp").read_text()
    netlist = text[:text.index(".control")]
    netlist = re.sub(r"(?m)^\.param vref=.*$",
                     f".param vref=1.5 b0=0 b1=0 b2=0 b3=1 vstart={vstart} preset=1 enable=1 "
                     f"loads={loads}", netlist)
    return netlist.replace(".include pump_clock.inc",
                           f".include {ROOT / 'benches' / 'pump_clock.inc'}")


def test_pd_reset_droop_is_charge_sharing():
    # The PD reset load (128 pF at 0 V) shares the reservoir's charge within a
    # few ns, faster than the pump can answer, so the least VBOOST is
    # C_res V0 / (C_res + 128 pF). The tolerance is checked to be under half
    # the step that a load of half or twice the stated one would make.
    deck = bench_netlist(4.0, 1) + """.control
tran 0.5n 0.52u 0 2n
meas tran before find v(vboost) at=0.399u
meas tran least min v(vboost) from=0.4u to=0.5u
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


@pytest.mark.xfail(strict=True, reason="finding N8 of doc/design_review.rst: each pulse "
                   "steps VBOOST by about 79 mV while it climbs, over the 20 mV ripple limit")
def test_pulse_step_is_within_the_ripple_limit():
    deck = bench_netlist(3.92, 0) + """.control
tran 0.5n 0.12u 0 2n
meas tran first find v(vboost) at=20n
meas tran last find v(vboost) at=100n
.endc
.end
"""
    figures = spice.run(spice.compose(deck, "tt", 27, cells=("pump_boost",),
                                      params={"vdd": 3.3}),
                        ("first", "last"), timeout=900)
    clock = float(re.search(r"fclk=([0-9.e+-]+)",
                            (ROOT / "benches" / "pump_clock.inc").read_text()).group(1))
    step = (figures["last"] - figures["first"]) / (80e-9 * clock)
    assert step > 0.005, "the pump did not climb, so the step was not measured"
    assert step <= 0.020


# ============================================================================
# Locked figures printed by the deck
# ============================================================================
# signoff passes a stretch row whose figure no run printed, so the missing
# vout_max_v of vout_window_high is kept visible here (item:vout_window_high
# of signoff/pending).

UNBUILT = {"vout_max_v": "item:vout_window_high of signoff/pending: the steady-regulation "
                         "bench that prints pump.vout_max_v is not written yet"}


def locked_figures():
    limits = tomllib.loads((ROOT / "signoff" / "pump.limits.toml").read_text())
    return sorted({row["figure"].split(".", 1)[1] for row in limits["spec"]
                   if row["figure"].startswith("pump.")})


def printed(deck, figure):
    return any(line.split()[:1] == ["print"] and figure in line.split()[1:]
               for line in deck.splitlines())


def test_printed_reads_print_lines_only():
    assert printed("print droop settle_us\n", "settle_us")
    assert not printed("* print settle_us\nlet settle_us = 1\n", "settle_us")
    assert not printed("print settle_us_max\n", "settle_us")
    assert not printed("", "settle_us")


def test_locked_table_names_the_figures():
    assert {"vout_v", "vout_max_v", "ripple_mv", "settle_us"} <= set(locked_figures())


@pytest.mark.parametrize("figure", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=UNBUILT[name]))
    if name in UNBUILT else name
    for name in locked_figures()])
def test_deck_prints_every_locked_figure(figure):
    assert printed((ROOT / "benches" / "pump.sp").read_text(), figure)

# ----------------------------------------------------------------------------
# test_pump_circuit.py   pump schematic, divider, study bookkeeping
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from licop import pump_circuit, pump_study, schematic, spice

ROOT = Path(__file__).resolve().parent.parent


# ============================================================================
# Sizes and schematic
# ============================================================================

@pytest.mark.parametrize("sizes, message", [
    (pump_circuit.Sizes(stages=3), "one or two stages"),
    (pump_circuit.Sizes(cf_pf=-1), "positive"),
    (pump_circuit.Sizes(cf_pf=float("nan")), "positive"),
    (pump_circuit.Sizes(cf_pf=0.45), "outside"),
    (pump_circuit.Sizes(cf_pf=100.5, reservoir_pf=2000), "outside"),
    (pump_circuit.Sizes(cf_pf=10, reservoir_pf=99.9), "ten flying"),
])
def test_refused_sizes(sizes, message):
    with pytest.raises(ValueError, match=message):
        pump_circuit.schematic(sizes)


@pytest.mark.parametrize("sizes", [pump_circuit.Sizes(cf_pf=0.5, reservoir_pf=5),
                                   pump_circuit.Sizes(cf_pf=10, reservoir_pf=100)])
def test_sizes_at_the_edges_are_taken(sizes):
    assert ".subckt pump_boost" in pump_circuit.schematic(sizes)


def test_mim_side_gives_the_capacitance():
    # hand value: 2 fF/um2 over (w + 0.15 um)^2
    for picofarad in (1.82, 10, 750):
        side = pump_circuit.mim_side(picofarad)
        assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(picofarad * 1e-12, rel=2e-3, abs=0)


def test_unit_cell_is_the_kit_area_figure():
    # hand value: 2 fF/um2 over 30.15 um squared
    assert pump_circuit.unit_pf() == pytest.approx(1.818045, rel=1e-6, abs=0)


@pytest.mark.parametrize("picofarad, cells", [
    (0.1, 1), (15.93, 9), (466.3, 256),
    (8.5 * 1.818045 - 0.01, 8), (8.5 * 1.818045 + 0.01, 9),
])
def test_capacitors_round_to_the_nearest_whole_cell(picofarad, cells):
    assert pump_circuit.unit_cells(picofarad) == cells


def test_committed_cell_has_the_ports_and_only_kit_devices():
    cell = schematic.load("pump_boost")
    assert tuple(cell.ports) == pump_circuit.PORTS
    text = (ROOT / "cells" / "pump_boost.spice").read_text()
    body = text.split(".subckt")[1]
    for line in body.splitlines()[1:]:
        if line.strip() and not line.startswith(("*", "+", ".ends")):
            assert line.startswith("X"), line
            assert "sky130_fd_pr__" in line, line
    assert "Written by python -m licop.pump_study" in text


# ============================================================================
# Divider
# ============================================================================

def test_divider_adds_up_and_lands_every_code():
    pieces = pump_circuit.divider()
    assert sum(fraction for _, fraction, _ in pieces) == pytest.approx(1.0)
    ratio, levels = 0.0, {}
    for name, fraction, node in pieces:
        ratio += fraction
        levels[node] = pump_circuit.VREF / ratio
    assert levels["ov"] == pytest.approx(pump_circuit.STOP)
    # tap k is code 15 - k; codes run from 3.7 V to 4.3 V in 40 mV steps
    for code in range(16):
        assert levels[f"tap{15 - code}"] == pytest.approx(3.7 + code * 0.04)


def test_every_divider_piece_is_long_enough_to_draw():
    for name, fraction, _ in pump_circuit.divider():
        assert pump_circuit.res_length(fraction * pump_circuit.DIVIDER_OHM) >= 0.5, name


# ============================================================================
# Study bookkeeping
# ============================================================================

def result(**values):
    figures = dict(vout_v=3.95, ripple_mv=2.0, settle_us=0.5, gate_v=4.5, drain_v=4.5,
                   junction_v=0.3)
    figures.update(values)
    return pump_study.Result(**figures)


@pytest.mark.parametrize("first, second", [(3.95, 3.93), (3.93, 3.95)])
def test_combine_takes_the_least_output_in_either_order(first, second):
    assert pump_study.combine([result(vout_v=first), result(vout_v=second)]).vout_v == 3.93


@pytest.mark.parametrize("name", ["ripple_mv", "settle_us", "gate_v", "drain_v", "junction_v"])
def test_combine_takes_the_greatest_stress_in_either_order(name):
    assert getattr(pump_study.combine([result(**{name: 1.0}), result(**{name: 2.0})]),
                   name) == 2.0
    assert getattr(pump_study.combine([result(**{name: 2.0}), result(**{name: 1.0})]),
                   name) == 2.0


@pytest.mark.parametrize("name, value, feasible", [
    ("vout_v", 3.921, True), ("vout_v", 3.919, False),
    ("ripple_mv", 19.9, True), ("ripple_mv", 20.1, False),
    ("gate_v", 5.49, True), ("gate_v", 5.51, False),
    ("drain_v", 10.49, True), ("drain_v", 10.51, False),
    ("junction_v", 0.39, True), ("junction_v", 0.41, False),
])
def test_each_constraint_just_inside_and_past(name, value, feasible):
    assert result(**{name: value}).feasible() is feasible


def test_a_missing_figure_or_a_failure_is_infeasible():
    assert not result(vout_v=None).feasible()
    assert not pump_study.Result(failures=["ss -40: ngspice"]).feasible()


def records(*areas, feasible=True):
    return [{"trial": number, "mim_um2": area, "feasible": feasible, "junction_v": 0.3,
             "failures": [],
             "vout_v": 3.95, "ripple_mv": 2, "gate_v": 4, "drain_v": 4}
            for number, area in enumerate(areas)]


@pytest.mark.parametrize("areas, chosen", [((300, 200), 1), ((200, 300), 0)])
def test_best_is_the_least_area_in_either_order(areas, chosen):
    assert pump_study.best(records(*areas))["trial"] == chosen


def test_best_fails_without_a_feasible_trial():
    with pytest.raises(pump_study.StudyError, match="no trial"):
        pump_study.best(records(100, 200, feasible=False))


def test_deck_points_its_includes_at_the_trial(tmp_path):
    text = pump_study.deck(tmp_path / "cell.spice", tmp_path / "clock.inc")
    assert f".include {tmp_path / 'cell.spice'}" in text
    assert f".include {tmp_path / 'clock.inc'}" in text
    assert ".include pump_clock.inc" not in text
    assert text.splitlines()[0].startswith("pump:")


def test_deck_without_its_clock_include_fails(tmp_path, monkeypatch):
    bench = tmp_path / "pump.sp"
    bench.write_text("pump: title\n.end\n")
    monkeypatch.setattr(pump_study, "BENCH", bench)
    with pytest.raises(pump_study.StudyError, match="pump_clock.inc"):
        pump_study.deck(tmp_path / "cell.spice", tmp_path / "clock.inc")


def test_choose_names_the_junction_limit_when_nothing_meets_it():
    found = records(300, 200, feasible=False)
    found[0]["junction_v"], found[1]["junction_v"] = 0.9, 1.1
    chosen, note = pump_study.choose(found)
    assert chosen["trial"] == 1
    assert "0.4 V junction limit" in note and "1.100" in note and "least 0.900" in note


def test_choose_prefers_a_trial_that_meets_everything():
    found = records(300, 200, feasible=False) + records(400)
    found[2]["trial"] = 2
    assert pump_study.choose(found) == (found[2], "")


def test_choose_fails_when_the_output_is_never_met():
    found = records(300, feasible=False)
    found[0]["vout_v"] = 3.8
    with pytest.raises(pump_study.StudyError, match="output"):
        pump_study.choose(found)

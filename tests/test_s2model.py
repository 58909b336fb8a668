# ----------------------------------------------------------------------------
# test_s2model.py   conduction model against ngspice and the study
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from licop import build, s2model, spice
from licop.s2model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Table III of the attenuation study
STUDY_R = 1.22e5
STUDY_C = 24.84e-15
STUDY_TAU = 1.515e-9

FIG10 = """\
Fig. 10 circuit
C1 a 0 {c1}
C2 b 0 {c2}
RS2 b a {r}
.ic v(a)={v1} v(b)={v2}
.control
tran {step} {stop} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata fig10.txt v(a) v(b)
.endc
.end
"""


# ============================================================================
# Against ngspice (Fig. 10 circuit)
# ============================================================================

def fig10(tmp_path, c1, c2, resistance, v1, v2):
    tau = resistance * c1 * c2 / (c1 + c2)
    deck = FIG10.format(c1=c1, c2=c2, r=resistance, v1=v1, v2=v2, step=tau / 200,
                        stop=10 * tau)
    spice.run(spice.compose(deck), folder=tmp_path)
    return s2model.read_waveforms(tmp_path / "fig10.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("c1, c2", [
    (STUDY_C, STUDY_C), (20e-15, 30e-15), (30e-15, 20e-15),
])
def test_model_follows_the_fig10_circuit(tmp_path, c1, c2):
    v1, v2 = 1.10, 1.38
    waves = fig10(tmp_path, c1, c2, STUDY_R, v1, v2)
    model = s2model.voltages(waves["time"], c1, c2, STUDY_R, v1, v2)
    simulated = (waves["v(a)"], waves["v(b)"])
    error = s2model.deviation_pct(np.stack(model), np.stack(simulated), v2 - v1)
    assert s2model.within(error, 0.1), f"{error:.4f} % of the initial difference"


def test_unequal_capacitors_settle_at_the_charge_weighted_mean(tmp_path):
    c1, c2, v1, v2 = 20e-15, 30e-15, 1.0, 1.5
    waves = fig10(tmp_path, c1, c2, STUDY_R, v1, v2)
    final = (c1 * v1 + c2 * v2) / (c1 + c2)
    assert waves["v(a)"][-1] == pytest.approx(final, abs=1e-4)
    first, second = s2model.voltages(1.0, c1, c2, STUDY_R, v1, v2)
    assert first == pytest.approx(final, abs=1e-12)
    assert second == pytest.approx(final, abs=1e-12)


# ============================================================================
# Against the study (Table III, Fig. 12)
# ============================================================================

def test_table3_time_constant():
    tau = s2model.time_constant(STUDY_C, STUDY_C, STUDY_R)
    assert abs(tau - STUDY_TAU) <= 0.005 * STUDY_TAU


def test_fig12_output_gone_by_8ns():
    start = s2model.cds(0.0, STUDY_C, STUDY_C, STUDY_R, 1.10, 1.38)
    later = s2model.cds(8e-9, STUDY_C, STUDY_C, STUDY_R, 1.10, 1.38)
    assert later / start < 0.01
    tau = s2model.time_constant(STUDY_C, STUDY_C, STUDY_R)
    assert later / start == pytest.approx(math.exp(-8e-9 / tau))


def test_loop_current_moves_the_series_charge():
    c1, c2, v1, v2 = 20e-15, 30e-15, 1.0, 1.5
    time = np.linspace(0, 20 * s2model.time_constant(c1, c2, STUDY_R), 20001)
    flow = s2model.current(time, c1, c2, STUDY_R, v1, v2)
    assert flow[0] == pytest.approx((v2 - v1) / STUDY_R)
    charge = np.trapezoid(flow, time) if hasattr(np, "trapezoid") else np.trapz(flow, time)
    assert charge == pytest.approx((v2 - v1) * c1 * c2 / (c1 + c2), rel=1e-4)


def test_the_model_is_vectorised():
    time = np.array([0.0, 1e-9, 2e-9])
    first, second = s2model.voltages(time, np.array([[20e-15], [30e-15]]), 25e-15,
                                     STUDY_R, 1.0, 1.5)
    assert first.shape == second.shape == (2, 3)
    assert np.all(first[:, 0] == 1.0)


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("c1, c2, resistance", [
    (0.0, 25e-15, STUDY_R), (25e-15, -1e-15, STUDY_R), (25e-15, 25e-15, 0.0),
    (25e-15, 25e-15, -1.0), (float("nan"), 25e-15, STUDY_R),
])
def test_refuses_a_value_that_is_not_positive(c1, c2, resistance):
    with pytest.raises(ModelError):
        s2model.voltages(1e-9, c1, c2, resistance, 1.0, 1.5)


def test_refuses_mismatched_shapes():
    with pytest.raises(ModelError, match="mismatched"):
        s2model.voltages(np.zeros(3), np.full(2, 25e-15), 25e-15, STUDY_R, 1.0, 1.5)
    with pytest.raises(ModelError, match="mismatched"):
        s2model.deviation_pct(np.zeros(3), np.zeros(4), 0.1)


def test_refuses_a_time_before_the_start():
    with pytest.raises(ModelError, match="t = 0"):
        s2model.voltages(-1e-12, 25e-15, 25e-15, STUDY_R, 1.0, 1.5)


# ============================================================================
# Comparison
# ============================================================================

def test_within_just_past_the_limit():
    difference = 0.2
    model = np.zeros(4)
    at_limit = np.array([0.0, 0.0002, 0.0, 0.0])
    past = np.array([0.0, 0.0002002, 0.0, 0.0])
    assert s2model.within(s2model.deviation_pct(model, at_limit, difference), 0.1)
    assert not s2model.within(s2model.deviation_pct(model, past, difference), 0.1)
    assert s2model.within(5.0, 5)
    assert not s2model.within(5.0001, 5)


@pytest.mark.parametrize("first, second", [(0.001, 0.003), (0.003, 0.001)])
def test_deviation_takes_the_worse_node_in_either_order(first, second):
    model = np.zeros((2, 3))
    simulated = np.array([[0.0, first, 0.0], [0.0, -second, 0.0]])
    assert s2model.deviation_pct(model, simulated, 0.1) == pytest.approx(3.0)


def test_deviation_refuses_a_zero_difference():
    with pytest.raises(ModelError, match="scales nothing"):
        s2model.deviation_pct(np.zeros(2), np.zeros(2), 0.0)


@pytest.mark.parametrize("value", [-1.0, float("nan"), "5"])
def test_within_refuses_a_bad_percentage(value):
    with pytest.raises(ModelError):
        s2model.within(value, 5)


# ============================================================================
# Waveform files
# ============================================================================

NAMES = ["v(xdut.n1)", "v(xdut.n2)", "v(s2)"]


def test_garbled_transient_fails():
    with pytest.raises(ModelError, match="line 3"):
        s2model.read_waveforms(CASES / "s2model_garbled.txt", NAMES)


def test_short_row_fails():
    with pytest.raises(ModelError, match="values"):
        s2model.read_waveforms(CASES / "s2model_short_row.txt", NAMES)


def test_missing_transient_fails(tmp_path):
    with pytest.raises(ModelError, match="no table"):
        s2model.read_waveforms(tmp_path / "fast.txt", NAMES)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(xdut.n1)\n 0 1.0\n 1e-9 1.1\n")
    with pytest.raises(ModelError, match="no column"):
        s2model.read_waveforms(path, NAMES)


def test_time_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 1e-9 1.0\n 1e-9 1.1\n")
    with pytest.raises(ModelError, match="does not rise"):
        s2model.read_waveforms(path, ["v(a)"])


# ============================================================================
# Window of the model
# ============================================================================

def gate_record(pulses, points=400):
    time = np.linspace(0, 1, points)
    gate = np.zeros(points)
    for start, stop in pulses:
        gate[(time >= start) & (time <= stop)] = 3.3
    return time, gate


def test_window_is_the_last_high_run():
    time, gate = gate_record([(0.1, 0.3), (0.6, 0.8)])
    v1 = np.linspace(1.0, 1.1, len(time))
    start = s2model.conduction_start(time, gate, 3.3, v1, v1 + 0.3)
    assert time[start["first"]] >= 0.6 and time[start["first"] - 1] < 0.6
    assert time[start["last"]] <= 0.8 and time[start["last"] + 1] > 0.8
    assert start["v1"] == pytest.approx(v1[start["first"]])
    assert start["v2"] - start["v1"] == pytest.approx(0.3)


@pytest.mark.parametrize("pulses, message", [
    ([], "never reaches"),
    ([(0.5, 1.0)], "still high"),
    ([(0.0, 0.5)], "from the start"),
    ([(0.5, 0.51)], "fewer than"),
])
def test_window_refuses_a_bad_gate(pulses, message):
    time, gate = gate_record(pulses)
    level = np.ones(len(time))
    with pytest.raises(ModelError, match=message):
        s2model.conduction_start(time, gate, 3.3, level, level + 0.3)


# ============================================================================
# Bench on the extracted pixel
# ============================================================================

def figures(log):
    return {name: float(value)
            for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log)}


def test_bench_meets_the_row_at_tt():
    executable = shutil.which("signoff")
    if executable is None:
        pytest.fail("signoff is not on PATH")
    build.build("pixel8t", ROOT / "build" / "gds")
    out = "build/study/s2model"
    done = subprocess.run([executable, "sim", "signoff/pixel.toml", "s2model", "--corner", "tt",
                           "--at", "temp=27", "--out", out], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    logs = sorted((ROOT / out / "spec" / "s2model").glob("tt_temp_27*/command.log"))
    assert len(logs) == 1
    found = figures(logs[0].read_text())
    assert 0 < found["err_pct"] <= 5
    assert found["err_pct"] == max(found["err_fast_pct"], found["err_slow_pct"])

    # the storage capacitors are 3 um by 3 um MOS capacitors of about 26 fF,
    # and N2 also carries the gate of SF2
    assert 24 < found["c1_ff"] < found["c2_ff"] < 34
    assert 60 < found["r_fast_kohm"] < 200
    assert found["start_fast_mv"] > 2 * found["start_slow_mv"]

    # the lift of both nodes during the fast edge against the charge that a
    # lone M_S2 draws as it turns on, shared over C1 + C2
    assert found["lift_predicted_mv"] == pytest.approx(found["lift_mv"], rel=0.1)


def test_bench_fails_without_a_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3")
    done = subprocess.run([sys.executable, "benches/s2model.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "err_pct" not in done.stdout
    assert "missing" in done.stderr

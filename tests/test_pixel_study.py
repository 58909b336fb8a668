# ----------------------------------------------------------------------------
# test_pixel_study.py   bench figures against the extracted pixel's C and I
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from licop import build, storage

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pixel.toml"
PORTS = ["rst", "tg", "pc", "s1", "s2", "sel", "col", "vdd", "0", "pd"]
HOLD = 10e-3

# levels of the lines in the hold and in a row read, as the benches drive them
HELD_LINES = {"rst": 2.1, "tg": 0.0, "pc": 0.0, "s1": 0.0, "s2": 0.0, "sel": 0.0, "col": 0.0,
              "vdd": 3.3, "pd": 2.0}
READ_LINES = HELD_LINES | {"sel": 3.3}
SINK = [f".include {ROOT / 'benches' / 'column_sink.inc'}"]


def signoff(*args):
    executable = shutil.which("signoff")
    if executable is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run([executable, *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def figures(log):
    """Every "name = number" of a bench log, the last one where a search repeats it."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            pytest.fail(f"garbled figure {name} = {value}")
    return found


def bench(name):
    """One bench on the extracted pixel at tt, 27 C; its log's figures."""
    out = ROOT / "build" / "study" / name
    signoff("sim", CONFIG, name, "--corner", "tt", "--at", "temp=27", "--out",
            str(out.relative_to(ROOT)))
    logs = sorted((out / "spec" / name).glob("tt_temp_27*/run.log"))
    assert len(logs) == 1, f"{name}: expected one run at tt, 27 C, found {logs}"
    return figures(logs[0].read_text())


@pytest.fixture(scope="module")
def extracted():
    build.build("pixel8t", ROOT / "build" / "gds")
    signoff("extract", CONFIG, "pixel8t")
    path = ROOT / "build" / "extracted" / "pixel8t.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path.read_text()


def test_figures_reads_the_last_value():
    assert figures("xreset = 1.0\nxreset = 1.2\nratio = 0.49\n") == {"xreset": 1.2,
                                                                      "ratio": 0.49}


def test_figures_refuses_a_garbled_value():
    with pytest.raises(pytest.fail.Exception):
        figures("ratio = fast\n")


# ============================================================================
# Redistribution ratio against C1/(C1 + C2)
# ============================================================================
# The bench reads the ratio from N2 alone, so the S2 pedestal and the MOS
# capacitors' slope over the swing stay in it. At tt, 27 C they moved it by
# 0.010 from the hand value, and a swapped C1 and C2 lies 0.042 away.

RATIO_TOLERANCE = 0.015


def test_ratio_against_capacitances(extracted, tmp_path):
    found = bench("redist")
    held = {"n1": found["n1"], "n2": found["n2"]}
    lines = {net: level for net, level in READ_LINES.items() if net != "col"}
    matrix = storage.matrix(extracted, "pixel8t", PORTS, held, lines, folder=tmp_path,
                            extra=SINK)
    first, second = matrix[("n1", "n1")], matrix[("n2", "n2")]
    hand = storage.ratio(first, second)
    swapped = storage.ratio(second, first)
    assert abs(found["ratio"] - hand) <= RATIO_TOLERANCE, (found["ratio"], hand)
    assert abs(found["ratio"] - hand) < abs(found["ratio"] - swapped)


# ============================================================================
# Droop against leakage and coupling
# ============================================================================
# Each storage node loses its DC leakage, taken with X, Y and FD at their
# mean levels over the hold, and follows those three floating nets through
# its coupling to them. The drift of X and Y (SF2's gate on N2) outweighs the
# leakage, so both terms are needed.

DROOP_TOLERANCE = 0.2
NODE_TOLERANCE = 0.3e-3


@pytest.fixture(scope="module")
def droop():
    return bench("droop")


@pytest.mark.parametrize("kind", ["dark", "half", "saturated"])
def test_droop_against_leakage_and_coupling(extracted, droop, kind, tmp_path):
    def level(net, when):
        return droop[f"{net}{when}_{kind}"]

    held = {net: level(net, "held") for net in ("n1", "n2")}
    floating = {net: (level(net, "held") + level(net, "later")) / 2 for net in ("x", "y", "fd")}
    moves = {net: level(net, "later") - level(net, "held") for net in floating}
    matrix = storage.matrix(extracted, "pixel8t", PORTS, held | floating, HELD_LINES,
                            folder=tmp_path / "ac")
    leaks = storage.leakages(extracted, "pixel8t", PORTS, held | floating, HELD_LINES,
                             folder=tmp_path / "op")

    change = {}
    for node in held:
        change[node] = (storage.drift(leaks[node], matrix[(node, node)], HOLD)
                        + storage.coupled(matrix, node, moves))
        simulated = level(node, "later") - level(node, "held")
        assert change[node] == pytest.approx(simulated, abs=NODE_TOLERANCE), node

    predicted = abs(change["n2"] - change["n1"]) * 1e3
    assert predicted == pytest.approx(droop[f"dv_mv_{kind}"], rel=DROOP_TOLERANCE)


def test_droop_figure_is_the_worst_pixel(droop):
    worst = max(droop[f"dv_mv_{kind}"] for kind in ("dark", "half", "saturated"))
    assert droop["dv_mv"] == pytest.approx(worst)


# ============================================================================
# A1 against the DC slope of SF1
# ============================================================================
# The bench reads A1 from N1 and FD while S1 is still closed. The same two FD
# levels held at DC, with M_PC sinking its mirrored 0.5 uA and both switches
# open, give SF1's slope on its own.

GAIN_TOLERANCE = 0.01
PC_MIRROR = [
    "IPC     vdd    vpc    0.5u",
    "XPCREF  vpc    vpc    0      0    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1",
    "+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42",
]


def test_gain_against_the_dc_slope(extracted, tmp_path):
    found = bench("sfgain")
    ports = [net if net != "pc" else "vpc" for net in PORTS]
    lines = {net: level for net, level in HELD_LINES.items() if net != "pc"}
    x = {}
    for name in ("fdreset", "fdsignal"):
        x[name] = storage.levels(extracted, "pixel8t", ports, {"fd": found[name]}, lines,
                                 ["x"], folder=tmp_path / name, extra=PC_MIRROR)["x"]
    slope = (x["fdreset"] - x["fdsignal"]) / (found["fdreset"] - found["fdsignal"])
    assert found["a1"] == pytest.approx(slope, abs=GAIN_TOLERANCE)

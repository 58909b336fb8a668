# ----------------------------------------------------------------------------
# test_stress.py   device stress check and its post script
# ----------------------------------------------------------------------------
import math
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from licop import spice, stress
from licop.stress import StressError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
POST = ROOT / "benches" / "pump_stress.py"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TIMES = [0.0, 1e-9]


def write_raw(path, time, waves):
    """An ngspice ASCII raw file of one transient, node voltages only."""
    names = list(waves)
    lines = [
        "Title: stress case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment!r}")
        lines += [f"\t{waves[name][point]!r}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, devices, waves, time=TIMES):
    """run.sp with top-level devices, given as (name, model, d, g, s, b), and stress.raw."""
    lines = ["stress case"]
    lines += [f"{name} {d} {g} {s} {b} {model} w=1 l=0.5" for name, model, d, g, s, b in devices]
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    write_raw(folder / "stress.raw", time, waves)
    return folder


def held(value):
    return [value] * len(TIMES)


# ============================================================================
# Netlist
# ============================================================================

def test_hierarchy_is_flattened():
    found = {device.name: (device.kind, device.nodes) for device in
             stress.devices(CASES / "hierarchy.sp")}
    stage1 = {"d": "vdd", "g": "xdut.xstage1.b", "s": "xdut.xstage1.a", "b": "0"}
    assert found["xdut.xstage1.xn1"] == ("n", stage1)
    assert found["xdut.xstage1.xn2"] == ("n", {"d": "vdd", "g": "xdut.xstage1.a",
                                                "s": "xdut.xstage1.b", "b": "0"})
    assert found["xdut.xstage1.xp1"] == ("p", {"d": "xdut.mid", "g": "xdut.xstage1.b",
                                                "s": "xdut.xstage1.a", "b": "xdut.mid"})
    assert found["xdut.xstage2.xp1"] == ("p", {"d": "boost", "g": "xdut.xstage2.b",
                                                "s": "xdut.xstage2.a", "b": "boost"})
    assert found["xbias"] == ("n", {"d": "vdd", "g": "bias", "s": "0", "b": "0"})
    assert len(found) == 7


def test_node_names_follow_ngspice(tmp_path):
    shutil.copy(CASES / "hierarchy_cells.spice", tmp_path)
    deck = (CASES / "hierarchy.sp").read_text()
    spice.run(spice.compose(deck, "tt", 27), folder=tmp_path)
    report = stress.measure_folder(tmp_path)
    assert report.count == 7


def test_kit_files_are_not_read(tmp_path):
    (tmp_path / "run.sp").write_text(
        "kit include\n"
        ".include /nowhere/nokit/libs.tech/combined/models.spice\n"
        f"XM1 d g 0 0 {NFET} w=1 l=0.5\n"
        ".end\n")
    assert [device.name for device in stress.devices(tmp_path / "run.sp")] == ["xm1"]


def test_first_line_is_the_title(tmp_path):
    (tmp_path / "run.sp").write_text(
        f"XM0 a b c d {PFET} is the title\n"
        f"XM1 d g 0 0 {NFET} w=1 l=0.5\n")
    assert [device.name for device in stress.devices(tmp_path / "run.sp")] == ["xm1"]


def test_kit_mos_names(tmp_path):
    (tmp_path / "run.sp").write_text(
        "kit names\n"
        "XM1 a b c d sky130_fd_pr__esd_nfet_g5v0d10v5 w=20 l=0.6\n"
        "XM2 a b c d SKY130_FD_PR__PFET_01V8 w=1 l=0.15\n"
        "XM3 a b c d sky130_fd_pr__special_pfet_pass w=1 l=0.15\n"
        "XM4 a b c d sky130_fd_pr__nfet_g5v0d16v0 w=1 l=0.7\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_2 w=10 l=10\n"
        "XQ1 a b c sky130_fd_pr__npn_05v5_w1p00l1p00\n"
        ".end\n")
    found = [(device.name, device.kind) for device in stress.devices(tmp_path / "run.sp")]
    assert found == [("xm1", "n"), ("xm2", "p"), ("xm3", "p"), ("xm4", "n")]


def test_global_node_keeps_its_name(tmp_path):
    (tmp_path / "run.sp").write_text(
        "global node\n"
        ".global sub\n"
        ".subckt cell a\n"
        f"XM1 a a inner sub {NFET}\n"
        ".ends\n"
        "Xdut top cell\n"
        ".end\n")
    [device] = stress.devices(tmp_path / "run.sp")
    assert device.nodes == {"d": "top", "g": "top", "s": "xdut.inner", "b": "sub"}


def test_plain_vector_names(tmp_path):
    good_case(tmp_path)
    raw = tmp_path / "stress.raw"
    raw.write_text(raw.read_text().replace("v(d)", "D").replace("v(g)", "g"))
    assert stress.measure_folder(tmp_path).gate.value == 3.3


@pytest.mark.parametrize("cells, reason", [
    (".subckt cell a b\nM1 a b 0 0 nmos w=1\n.ends\n", "not read"),
    (".subckt cell a b\nX1 a b\n.ends\n", "no subcircuit"),
    (".subckt cell a b\nX1 a {b} nfet\n.ends\n", "cannot read"),
    (f".subckt cell a b\nX1 a b 0 {NFET}\n.ends\n", "takes d g s b"),
    (f".subckt cell a\nX1 a a 0 0 {NFET}\n.ends\n", "ports"),
    (f".subckt cell a b\nX1 a b 0 0 {NFET}\n.if (1)\n.endif\n.ends\n", "not read"),
    (f".subckt cell a b\nX1 a b 0 0 {NFET}\n", "no .ends"),
    (f".subckt cell a b\n.subckt inner c\n.ends\nX1 a b 0 0 {NFET}\n.ends\n", ".ends without"),
    (".subckt cell a b\nX1 a b cell\n.ends\n", "itself"),
    (f".subckt cell a b\nX1 a b 0 0 {NFET}\n.ends\n.subckt cell a b\nR1 a b 1\n.ends\n",
     "defined again"),
    (".subckt cell a b\nR1 a b 1k\n.ends\n", "no MOS device"),
    (".subckt cell a b\nX1 a b 0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n",
     "no MOS device"),
])
def test_netlist_refused(tmp_path, cells, reason):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text("refused\n.include cells.spice\nXdut p q cell\n.end\n")
    with pytest.raises(StressError, match=reason):
        stress.devices(tmp_path / "run.sp")


def test_missing_include_and_deck(tmp_path):
    (tmp_path / "run.sp").write_text("missing include\n.include cells.spice\n.end\n")
    with pytest.raises(StressError, match="no netlist"):
        stress.devices(tmp_path / "run.sp")
    with pytest.raises(StressError, match="no netlist"):
        stress.devices(tmp_path / "other.sp")


# ============================================================================
# Limits
# ============================================================================
# One device sits 0.01 V past the limit and one 0.01 V short of it, in both
# netlist orders.

def limit_case(figure, value):
    """Nodes of one device whose figure is value; the others stay well inside."""
    if figure == "stress_gate_v":
        return {"d": 1.0, "g": value, "s": 0.5, "b": 0.0}
    if figure == "stress_drain_v":
        return {"d": value, "g": value / 2, "s": 0.0, "b": 0.0}
    return {"d": -value, "g": 0.0, "s": 0.0, "b": 0.0}


@pytest.mark.parametrize("figure", list(stress.LIMITS))
@pytest.mark.parametrize("past_first", [True, False])
def test_just_past_each_limit(tmp_path, figure, past_first):
    limit = stress.LIMITS[figure]
    levels = {"past": limit + 0.01, "short": limit - 0.01}
    order = ["past", "short"] if past_first else ["short", "past"]
    devices, waves = [], {}
    for name in order:
        nodes = limit_case(figure, levels[name])
        devices.append((f"X{name}", NFET, *(f"{terminal}_{name}" for terminal in "dgsb")))
        waves.update({f"{terminal}_{name}": [0.0, nodes[terminal]] for terminal in "dgsb"})
    report = stress.measure_folder(write_case(tmp_path, devices, waves))

    assert report.figures[figure] == limit + 0.01
    worst = {"stress_gate_v": report.gate, "stress_drain_v": report.drain,
             "junction_fwd_v": report.junction}[figure]
    assert (worst.device, worst.time) == ("xpast", 1e-9)
    assert stress.over_limits(report) == [figure]


@pytest.mark.parametrize("figure", list(stress.LIMITS))
def test_just_inside_each_limit(tmp_path, figure):
    nodes = limit_case(figure, stress.LIMITS[figure] - 0.01)
    devices = [("Xshort", NFET, "d", "g", "s", "b")]
    report = stress.measure_folder(write_case(
        tmp_path, devices, {terminal: [0.0, nodes[terminal]] for terminal in "dgsb"}))
    assert report.figures[figure] == stress.LIMITS[figure] - 0.01
    assert stress.over_limits(report) == []


# ============================================================================
# Picking the worst
# ============================================================================

@pytest.mark.parametrize("first, second, moment", [
    (5.3, 5.2, 0.0), (5.2, 5.3, 1e-9),
])
def test_worst_time_in_both_orders(tmp_path, first, second, moment):
    waves = {"d": held(0.0), "g": [first, second], "s": held(0.0), "b": held(0.0)}
    report = stress.measure_folder(write_case(
        tmp_path, [("XM1", NFET, "d", "g", "s", "b")], waves))
    assert report.gate.value == 5.3
    assert report.gate.time == moment


@pytest.mark.parametrize("order", [["XA", "XB"], ["XB", "XA"]])
def test_worst_device_in_both_orders(tmp_path, order):
    drains = {"XA": 7.0, "XB": 6.0}
    gates = {"XA": 4.0, "XB": 4.5}
    devices = [(name, NFET, f"d{name}", f"g{name}", "0", "0") for name in order]
    waves = {}
    for name in order:
        waves[f"d{name}"] = held(drains[name])
        waves[f"g{name}"] = held(gates[name])
    report = stress.measure_folder(write_case(tmp_path, devices, waves))
    assert (report.drain.device, report.drain.value) == ("xa", 7.0)
    assert (report.gate.device, report.gate.value) == ("xb", 4.5)


@pytest.mark.parametrize("order", [["XA", "XB"], ["XB", "XA"]])
def test_tie_goes_to_the_first_device(tmp_path, order):
    devices = [(name, NFET, "0", f"g{name}", "0", "0") for name in order]
    waves = {f"g{name}": [0.0, 5.0] for name in order}
    report = stress.measure_folder(write_case(tmp_path, devices, waves))
    assert report.gate.device == order[0].lower()
    assert (report.gate.first, report.gate.second) == ("g", "s")


@pytest.mark.parametrize("pair, nodes", [
    (("g", "s"), {"d": 3.0, "g": 5.0, "s": 0.0, "b": 1.0}),
    (("g", "d"), {"d": 0.0, "g": 5.0, "s": 3.0, "b": 1.0}),
    (("g", "b"), {"d": 3.0, "g": 5.0, "s": 2.0, "b": 0.0}),
    (("g", "b"), {"d": 3.0, "g": -1.0, "s": 2.0, "b": 3.5}),
])
def test_gate_pair(tmp_path, pair, nodes):
    waves = {terminal: held(value) for terminal, value in nodes.items()}
    report = stress.measure_folder(write_case(
        tmp_path, [("XM1", NFET, "d", "g", "s", "b")], waves))
    gate = report.gate
    assert (gate.first, gate.second) == pair
    assert (gate.first_node, gate.second_node) == pair
    assert gate.value == abs(nodes[pair[0]] - nodes[pair[1]])


@pytest.mark.parametrize("drain, source", [(4.0, 1.0), (1.0, 4.0)])
def test_drain_to_source_either_way(tmp_path, drain, source):
    waves = {"d": held(drain), "g": held(2.0), "s": held(source), "b": held(0.0)}
    report = stress.measure_folder(write_case(
        tmp_path, [("XM1", NFET, "d", "g", "s", "b")], waves))
    assert report.drain.value == 3.0


# ============================================================================
# Junction sense
# ============================================================================
# The NMOS bulk is 0 V and the PMOS well 3.3 V. Each source sits 0.5 V inside
# its bulk, so the drains decide.

def junction_case(tmp_path, nmos_drain, pmos_drain):
    devices = [("XN", NFET, "dn", "gn", "sn", "0"), ("XP", PFET, "dp", "gp", "sp", "well")]
    waves = {"dn": held(nmos_drain), "gn": held(0.0), "sn": held(0.5),
             "dp": held(pmos_drain), "gp": held(3.3), "sp": held(2.8), "well": held(3.3)}
    return stress.measure_folder(write_case(tmp_path, devices, waves))


def test_forward_nmos_drain_reverse_pmos_drain(tmp_path):
    report = junction_case(tmp_path, nmos_drain=-0.3, pmos_drain=0.0)
    junction = report.junction
    assert (junction.device, junction.first, junction.second) == ("xn", "b", "d")
    assert report.figures["junction_fwd_v"] == 0.3


def test_forward_pmos_drain_reverse_nmos_drain(tmp_path):
    report = junction_case(tmp_path, nmos_drain=3.3, pmos_drain=3.6)
    junction = report.junction
    assert (junction.device, junction.first, junction.second) == ("xp", "d", "b")
    assert report.figures["junction_fwd_v"] == pytest.approx(0.3, abs=1e-12)


def test_no_forward_junction_reads_zero(tmp_path):
    report = junction_case(tmp_path, nmos_drain=1.0, pmos_drain=2.0)
    assert report.junction.value == -0.5
    assert report.figures["junction_fwd_v"] == 0.0
    assert report.lines()[2].startswith("no junction is forward biased")


# ============================================================================
# Waveforms that fail
# ============================================================================

def good_case(folder):
    waves = {"d": [0.0, 3.3], "g": [0.0, 3.3], "s": held(0.0), "b": held(0.0)}
    return write_case(folder, [("XM1", NFET, "d", "g", "s", "b")], waves)


def test_missing_node(tmp_path):
    good_case(tmp_path)
    (tmp_path / "run.sp").write_text(f"stress case\nXM1 d g s other {NFET}\n.end\n")
    with pytest.raises(StressError, match="lacks 1 nodes of the netlist: other"):
        stress.measure_folder(tmp_path)


def test_missing_raw_file(tmp_path):
    good_case(tmp_path)
    (tmp_path / "stress.raw").unlink()
    with pytest.raises(StressError, match="no raw file"):
        stress.measure_folder(tmp_path)


def cut_inside_last_number(text):
    return text.rstrip("\n")[:-2]


def cut_last_value(text):
    return text.rstrip("\n").rsplit("\n", 1)[0] + "\n"


def cut_last_point(text):
    return text[:text.index(" 1\t")]


def cut_variables(text):
    return text[:text.index("\t2\tv(g)")]


@pytest.mark.parametrize("cut, reason", [
    (cut_inside_last_number, "truncated inside its last line"),
    (cut_last_value, "truncated: 1 of 2 points"),
    (cut_last_point, "truncated: 1 of 2 points"),
    (cut_variables, "truncated in its variable list"),
])
def test_truncated_raw_file(tmp_path, cut, reason):
    good_case(tmp_path)
    raw = tmp_path / "stress.raw"
    raw.write_text(cut(raw.read_text()))
    with pytest.raises(StressError, match=reason):
        stress.measure_folder(tmp_path)


@pytest.mark.parametrize("old, new, reason", [
    ("\t3.3\n", "\t3.3x\n", "cannot read"),
    ("\t3.3\n", "\tnan\n", "not finite"),
    ("\t3.3\n", "\t3.3 0.0\n", "garbled value"),
    (" 1\t1e-09", " 2\t1e-09", "expected point 1"),
    (" 1\t1e-09", " 1\t-1e-09", "steps back"),
    ("Flags: real", "Flags: complex", "not real"),
    ("Values:", "Binary:", "binary"),
    ("\t1\tv(d)\tvoltage", "\t1 v(d)", "garbled variable"),
    ("\t0\ttime\ttime", "\t0\tv(sweep)\tvoltage", "not a transient"),
    ("\t2\tv(g)", "\t2\tv(d)", "twice"),
    ("No. Points: 2", "No. Points: 1", "more points"),
    ("No. Points: 2", "No. Points: 3", "truncated: 2 of 3"),
    ("No. Points: 2", "No. Points: 100000000000", "too short"),
    ("No. Variables: 5", "No. Variables: five", "numbers of variables"),
    ("Date: none", "Date none", "garbled header"),
    ("Values:\n", "", "expected Values"),
])
def test_garbled_raw_file(tmp_path, old, new, reason):
    good_case(tmp_path)
    raw = tmp_path / "stress.raw"
    text = raw.read_text()
    assert old in text
    raw.write_text(text.replace(old, new, 1))
    with pytest.raises(StressError, match=reason):
        stress.measure_folder(tmp_path)


def test_empty_raw_file(tmp_path):
    good_case(tmp_path)
    (tmp_path / "stress.raw").write_text("")
    with pytest.raises(StressError, match="no variable list"):
        stress.measure_folder(tmp_path)


# ============================================================================
# Post script
# ============================================================================

def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_the_figures(tmp_path):
    result = post(good_case(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = spice.parse(result.stdout, list(stress.LIMITS))
    assert figures == {"stress_gate_v": 3.3, "stress_drain_v": 3.3, "junction_fwd_v": 0.0}
    text = [line for line in result.stdout.splitlines() if "=" not in line]
    assert len(text) == 3
    assert "xm1" in text[0] and "1.000 ns" in text[0]


def test_post_script_fails_without_its_raw_file(tmp_path):
    good_case(tmp_path)
    (tmp_path / "stress.raw").unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no raw file" in result.stdout
    assert "stress_gate_v" not in result.stdout


def test_post_script_removes_the_raw_files_it_has_read(tmp_path):
    good_case(tmp_path)
    (tmp_path / stress.RAW).rename(tmp_path / "stress_a.raw")
    result = post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not list(tmp_path.glob("stress_*.raw"))


def test_post_script_keeps_the_raw_files_when_it_fails(tmp_path):
    good_case(tmp_path)
    (tmp_path / stress.RAW).rename(tmp_path / "stress_a.raw")
    (tmp_path / "run.sp").write_text(f"stress case\nXM1 d g s other {NFET}\n.end\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert (tmp_path / "stress_a.raw").is_file()


def test_post_script_fails_without_its_folder():
    result = post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stdout


# ============================================================================
# Unregulated doubler against ngspice and a hand calculation
# ============================================================================

DOUBLER_CELL = f"""\
.subckt doubler vdd clk clkb out
XN1 vdd b a 0 {NFET} w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2 vdd a b 0 {NFET} w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1 out b a out {PFET} w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 out a b out {PFET} w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CA a clk 10p
CB b clkb 10p
.ends doubler
"""

DOUBLER = """\
unregulated cross-coupled doubler
.include doubler.spice
VDD   vdd   0  3.3
VCLK  clk   0  PULSE(0 3.3 0 0.1n 0.1n 49.9n 100n)
VCLKB clkb  0  PULSE(3.3 0 0 0.1n 0.1n 49.9n 100n)
Xdut  vdd clk clkb out doubler
COUT  out   0  50p
RLOAD out   0  10Meg
.control
tran 0.2n 4u 0 0.2n
set filetype=ascii
write stress.raw
meas tran peak_a max v(xdut.a)
meas tran peak_b max v(xdut.b)
{checks}
.endc
.end
"""

# terminals d g s b of each device, written out from the cell
DOUBLER_DEVICES = {
    "xdut.xn1": ("n", "vdd", "xdut.b", "xdut.a", "0"),
    "xdut.xn2": ("n", "vdd", "xdut.a", "xdut.b", "0"),
    "xdut.xp1": ("p", "out", "xdut.b", "xdut.a", "out"),
    "xdut.xp2": ("p", "out", "xdut.a", "xdut.b", "out"),
}


def ngspice_checks():
    """let lines that take each terminal pair's worst inside ngspice."""
    def volts(node):
        return "0" if node == "0" else f"v({node})"

    checks = {"gate": [], "drain": [], "junction": []}
    for kind, *nodes in DOUBLER_DEVICES.values():
        d, g, s, b = (volts(node) for node in nodes)
        checks["gate"] += [f"abs({g} - {other})" for other in (s, d, b)]
        checks["drain"].append(f"abs({d} - {s})")
        sides = [f"{b} - {side}" if kind == "n" else f"{side} - {b}" for side in (s, d)]
        checks["junction"] += sides

    lines = []
    for figure, expressions in checks.items():
        for index, expression in enumerate(expressions):
            lines.append(f"let {figure}_{index} = vecmax({expression})")
            lines.append(f"print {figure}_{index}")
    return checks, "\n".join(lines)


def test_unregulated_doubler(tmp_path):
    checks, lines = ngspice_checks()
    (tmp_path / "doubler.spice").write_text(DOUBLER_CELL)
    deck = spice.compose(DOUBLER.format(checks=lines), "tt", 27)
    figures = spice.run(deck, ["peak_a", "peak_b"], folder=tmp_path)
    report = stress.measure_folder(tmp_path)

    # the worst gate is a cross-coupled NMOS gate over its grounded bulk, and
    # it reads the inner node's peak
    peak = max(figures["peak_a"], figures["peak_b"])
    assert report.gate.device in ("xdut.xn1", "xdut.xn2")
    assert (report.gate.first, report.gate.second_node) == ("g", "0")
    assert abs(report.gate.value - peak) < 0.002

    # Hand calculation: the inner node charges to VDD = 3.3 V and the clock
    # then lifts it by 3.3 V x Cf / (Cf + Cp). Cp is about 37 fF (the gates
    # of the opposite NMOS and PMOS at 5 um2 and about 3 fF/um2 each, and two
    # junctions of about 3 fF), so 2 x VDD = 6.600 V loses 12 mV, 6.588 V.
    assert report.gate.value == pytest.approx(6.588, abs=0.05)

    # every figure again from vectors that ngspice takes itself
    for figure, worst in (("gate", report.gate), ("drain", report.drain),
                          ("junction", report.junction)):
        again = max(figures[f"{figure}_{index}"] for index in range(len(checks[figure])))
        assert worst.value == pytest.approx(again, abs=1e-6), figure


# ============================================================================
# Several transients of one deck
# ============================================================================

def test_worst_of_several_raw_files_in_either_order(tmp_path):
    device = [("xm1", NFET, "d", "g", "0", "0")]
    for order, values in (("low_first", (4.0, 5.0)), ("high_first", (5.0, 4.0))):
        case = tmp_path / order
        case.mkdir()
        write_case(case, device, {"d": held(0.0), "g": held(values[0])})
        (case / stress.RAW).rename(case / "stress_a.raw")
        write_raw(case / "stress_b.raw", TIMES, {"d": held(0.0), "g": held(values[1])})
        assert stress.measure_folder(case).gate.value == 5.0


def test_folder_without_raw_files_fails(tmp_path):
    case = write_case(tmp_path, [("xm1", NFET, "d", "g", "0", "0")],
                      {"d": held(0.0), "g": held(1.0)})
    (case / stress.RAW).unlink()
    with pytest.raises(stress.StressError, match="no raw file"):
        stress.measure_folder(case)


# ============================================================================
# Binary raw files
# ============================================================================

RC_DECK = """rc
VIN in 0 PULSE(0 3.3 1n 1n 1n 5n 20n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 40n
set filetype=ascii
write {folder}/rc_ascii.raw
set filetype=binary
write {folder}/rc_binary.raw
.endc
.end
"""


@pytest.fixture
def both_formats(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(folder=tmp_path))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    return tmp_path / "rc_ascii.raw", tmp_path / "rc_binary.raw"


def test_binary_raw_reads_as_the_ascii_one(both_formats):
    ascii_raw, binary_raw = both_formats
    time, voltages = stress.read_raw(ascii_raw)
    binary_time, binary_voltages = stress.read_raw(binary_raw)
    assert set(voltages) == set(binary_voltages) == {"in", "out"}
    assert binary_time == pytest.approx(time, rel=1e-9, abs=0)
    for name in voltages:
        assert binary_voltages[name] == pytest.approx(voltages[name], rel=1e-9, abs=1e-15)
    assert max(binary_voltages["out"]) > 3.0


@pytest.mark.parametrize("change, reason", [
    (lambda data: data[:-8], "truncated: .* bytes of binary values"),
    (lambda data: data + b"\0" * 8, "too long"),
    (lambda data: data[:-8] + struct.pack("<d", math.nan), "not finite"),
])
def test_damaged_binary_raw_file(both_formats, change, reason):
    _, binary_raw = both_formats
    binary_raw.write_bytes(change(binary_raw.read_bytes()))
    with pytest.raises(StressError, match=reason):
        stress.read_raw(binary_raw)

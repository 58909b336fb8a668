# ----------------------------------------------------------------------------
# test_pixel_benches.py   pixel specification benches and their guards
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib

import pytest

from licop import spice

BENCHES = spice.BENCHES
FIGURES = {
    "redist":  "ratio",
    "sfgain":  "a1",
    "droop":   "dv_mv",
    "disturb": "dv_mv",
    "cds":     "offset_mv",
}
PORTS  = "RST TG PC S1 S2 SEL COL VDD VSS PD"
DUT    = "XDUT rst tg pc s1 s2 sel col vdd 0 pd pixel8t"
PROBED = {"fd", "x", "n1", "n2", "y"}

# ============================================================================
# Behavioural pixel
# ============================================================================
# Stands in for pixel8t and the kit's devices, so each deck's own control
# code runs in about a second with levels that a test chooses. X drops by
# dark + gain * (2.5 V - PD) at transfer, FD follows X through a1, N2 holds
# the X reset level less a pedestal and takes the mean of N1 and N2 once S2
# has pulsed in a row read, COL sits shift below N2, and N1 drifts in the
# hold by an amount that grows (slope > 0) or shrinks (slope < 0) with light.

PIXEL = """\
.subckt pixel8t RST TG PC S1 S2 SEL COL VDD VSS PD
CPD   PD   VSS  50f
RPD   PD   VSS  1e15
BPD   PD   VSS  I = ((v(RST) > 3) && (v(TG) > 1)) ? (v(PD) - 2.5) * 10u : 0
BX    x    VSS  V = time < 6.5u ? {xr} : max({xr} - {dark} - {gain} * (2.5 - v(PD)), {lowest})
BFD   fd   VSS  V = {fdr} - ({xr} - v(x)) / {a1}
BN1   n1   VSS  V = v(x) - (time > 10.06u ? ({base} + {slope} * (2.5 - v(PD))) * 1e-3 * (time - 10.06u) / 10m : 0)
BN2   n2   VSS  V = (v(SEL) > 1 && time > 11.5u) ? ({xr} - {pedestal} + v(n1)) / 2 : {xr} - {pedestal}
BCOL  COL  VSS  V = v(n2) - {shift}
BY    y    VSS  V = v(n2) - {shift}
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
R1    d    s    1Meg
.ends
"""

LEVELS = {
    "fdr": 2.5, "xr": 1.4, "dark": 0.05, "gain": 0.5, "lowest": 0.0, "a1": 0.8,
    "pedestal": 0.01, "shift": 0.5, "base": 1.0, "slope": 0.0,
    "vdd": 3.3, "vboost": 4.0,
}


def ngspice(deck, folder):
    """Run a deck in batch mode and return its log; a missing ngspice fails."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    done = subprocess.run([executable, "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error\b|timestep too small|checkvalid", log), log[-2000:]
    return log


def run_bench(name, folder, benches=BENCHES, **changes):
    """Run benches/NAME.sp on the behavioural pixel; return (figures, log)."""
    text = (benches / f"{name}.sp").read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {benches / match[1]}", text)
    title, body = text.split("\n", 1)
    levels = LEVELS | changes
    params = ".param " + " ".join(f"{key}={value}" for key, value in levels.items())
    log = ngspice("\n".join([title, params, PIXEL, body]), folder)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)\s*$", line)
        if match and match[1] in FIGURES.values():
            assert match[1] not in figures, f"{match[1]} printed twice"
            figures[match[1]] = float(match[2])
    return figures, log


def printed(name, folder, **changes):
    figures, _ = run_bench(name, folder, **changes)
    return FIGURES[name] in figures


# ============================================================================
# Deck text
# ============================================================================

def deck(name):
    path = BENCHES / f"{name}.sp"
    assert path.is_file(), f"no bench {path}"
    return path.read_text()


def included(name):
    """The deck with its includes read in, as signoff reads it."""
    text = deck(name)
    for match in re.finditer(r"(?m)^\.include\s+(\S+)", text):
        path = BENCHES / match[1]
        assert path.is_file(), f"{name}.sp includes the missing {path}"
        text += "\n" + path.read_text()
    return text


@pytest.mark.parametrize("name", FIGURES)
def test_deck_starts_with_title_and_banner(name):
    lines = deck(name).splitlines()
    assert not lines[0].startswith(("*", "."))
    assert lines[1].startswith("* ---") and lines[3].startswith("* ---")
    assert re.match(rf"\* {name}\.sp\s+\S", lines[2])


@pytest.mark.parametrize("name", FIGURES)
def test_figure_is_printed_once_under_the_guard(name):
    lines = [line.strip() for line in deck(name).splitlines()]
    figure = FIGURES[name]
    prints = [index for index, line in enumerate(lines) if re.fullmatch(rf"print\s+{figure}", line)]
    assert len(prints) == 1
    assert lines[prints[0] - 1] == "if valid > 0"
    assert sum(line == "let valid = 0" for line in lines) >= 2


def test_figures_follow_the_locked_rows():
    limits = tomllib.loads((spice.ROOT / "signoff" / "pixel.limits.toml").read_text())
    rows = {row["figure"] for row in limits["spec"]}
    for name, figure in FIGURES.items():
        assert f"{name}.{figure}" in rows


def test_configuration_names_every_deck():
    config = tomllib.loads((spice.ROOT / "signoff" / "pixel.toml").read_text())
    decks = {entry["name"]: entry.get("deck") for entry in config["bench"]}
    ports = config["cell"][0]["ports"]
    assert ports == PORTS
    for name in FIGURES:
        assert decks[name] == f"benches/{name}.sp"


@pytest.mark.parametrize("name", FIGURES)
def test_dut_and_probes(name):
    text = included(name)
    assert [" ".join(line.split()) for line in text.splitlines()].count(DUT) == 1
    probes = set(re.findall(r"v\(xdut\.(\w+)\)", text, re.IGNORECASE))
    assert probes and probes <= PROBED


@pytest.mark.parametrize("name", FIGURES)
def test_every_device_carries_junction_sizes(name):
    text = re.sub(r"\n\+", " ", included(name))
    devices = [line for line in text.splitlines() if re.match(r"(?i)^x\S*\s.*sky130_fd_pr__\w+fet", line)]
    assert devices
    for line in devices:
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=\S", line), line


@pytest.mark.parametrize("name", FIGURES)
def test_no_wall_clock_or_own_seed(name):
    text = included(name).lower()
    for word in ("setseed", "num_threads", "timeout", ".temp", ".lib"):
        assert word not in text


# ============================================================================
# Guards on the behavioural pixel
# ============================================================================

def test_halfrange_search_reaches_the_target(tmp_path):
    figures, log = run_bench("sfgain", tmp_path)
    assert figures["a1"] == pytest.approx(LEVELS["a1"], rel=1e-3)
    reached = float(re.search(r"(?m)^reached\s+=\s+(\S+)", log)[1])
    assert reached == pytest.approx(1, abs=0.02)


def test_halfrange_search_with_a_curved_response(tmp_path):
    # the step grows faster than the light, so a single scaling would miss
    figures, log = run_bench("sfgain", tmp_path, gain=1.2)
    assert "a1" in figures
    assert float(re.search(r"(?m)^reached\s+=\s+(\S+)", log)[1]) == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("name", ["sfgain", "redist", "droop"])
def test_dark_step_past_the_target_is_refused(name, tmp_path):
    # the target is (1.4 - 0.9) / 2, so a dark step of 0.26 V leaves no light to add
    figures, log = run_bench(name, tmp_path, dark=0.26)
    assert FIGURES[name] not in figures
    assert "sequence check: signal off its half-range target" in log


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("level, shown", [(2.01, True), (1.99, False)])
def test_fd_reset_limit(name, level, shown, tmp_path):
    assert printed(name, tmp_path, fdr=level) is shown


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("level, shown", [(1.101, True), (1.099, False)])
def test_range_limit(name, level, shown, tmp_path):
    # a dark step of 0.03 V stays under the half-range target at 1.101 V
    assert printed(name, tmp_path, xr=level, dark=0.03) is shown


@pytest.mark.parametrize("name", ["disturb", "droop"])
@pytest.mark.parametrize("level, shown", [(0.599, True), (0.601, False), (-0.099, True),
                                          (-0.101, False)])
def test_saturated_n1_limit(name, level, shown, tmp_path):
    # a gain of 1 V/V takes a saturated X below -0.1 V, onto the level given
    assert printed(name, tmp_path, lowest=level, gain=1.0) is shown


@pytest.mark.parametrize("pedestal, shown", [(0.499, True), (0.501, False)])
def test_saturated_n2_limit(pedestal, shown, tmp_path):
    assert printed("disturb", tmp_path, pedestal=pedestal) is shown


@pytest.mark.parametrize("dark, shown", [(0.499, True), (0.501, False)])
def test_dark_level_limit(dark, shown, tmp_path):
    assert printed("cds", tmp_path, dark=dark) is shown


@pytest.mark.parametrize("shift, shown", [(1.219, True), (1.221, False)])
def test_column_limit(shift, shown, tmp_path):
    # in the dark N2 redistributes to (1.39 + 1.35) / 2 = 1.37 V
    assert printed("cds", tmp_path, shift=shift) is shown


@pytest.mark.parametrize("pedestal, shown", [(0.229, True), (0.231, False)])
def test_held_differential_limit(pedestal, shown, tmp_path):
    # N1 holds 1.4 - 0.25 V and N2 holds 1.4 V less the pedestal
    assert printed("redist", tmp_path, pedestal=pedestal) is shown


def test_redistribution_of_the_behavioural_pair(tmp_path):
    figures, _ = run_bench("redist", tmp_path)
    assert figures["ratio"] == pytest.approx(0.5, rel=1e-3)


def test_cds_sign_and_size(tmp_path):
    # COL falls by half of N2 - N1 = 1.39 - 1.35 V, so +20 mV
    figures, _ = run_bench("cds", tmp_path)
    assert figures["offset_mv"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("slope, worst", [(-0.4, "dark"), (0.4, "saturated")])
def test_droop_takes_the_worst_pixel(slope, worst, tmp_path):
    # The dark pixel drifts most when the drift falls with the light, the
    # saturated one when it rises, so the worst comes in either place.
    figures, log = run_bench("droop", tmp_path, base=1.2, slope=slope)
    droops = {kind: float(value) for kind, value in
              re.findall(r"(?m)^dv_mv_(\w+) = (\S+)$", log)}
    assert set(droops) == {"half", "dark", "saturated"}
    assert len(set(droops.values())) == 3
    assert max(droops, key=droops.get) == worst
    assert figures["dv_mv"] == pytest.approx(max(droops.values()), rel=1e-4)


def test_missing_include_fails(tmp_path):
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "sfgain.sp").write_text(deck("sfgain").replace("halfrange.inc", "absent.inc"))
    shutil.copy(BENCHES / "pixel_sequence.inc", copy)
    with pytest.raises(AssertionError):
        run_bench("sfgain", tmp_path, benches=copy)


def test_garbled_level_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench("sfgain", tmp_path, xr="high")


# ============================================================================
# Schematic run through signoff
# ============================================================================

def test_sfgain_on_the_schematic(tmp_path):
    executable = shutil.which("signoff")
    if executable is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(
        [executable, "sim", "signoff/pixel.toml", "sfgain", "--schematic", "--corner", "tt",
         "--at", "temp=27", "--out", str(tmp_path / "out")],
        cwd=spice.ROOT, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    logs = list((tmp_path / "out").rglob("run.log"))
    assert len(logs) == 1, output
    log = logs[0].read_text()
    assert not re.search(r"(?im)^\s*error\b|timestep too small", log), log[-2000:]
    assert re.search(r"(?m)^xreset\s+=\s+\S+", log)

    # exactly one of a guarded figure and the check that withheld it
    shown = re.findall(r"(?m)^a1\s+=\s+(\S+)", log)
    refused = re.findall(r"(?m)^sequence check: ", log)
    assert (len(shown), bool(refused)) in ((1, False), (0, True)), output
    if shown:
        assert 0.5 < float(shown[0]) < 1

# ----------------------------------------------------------------------------
# test_spice.py   batch ngspice runner
# ----------------------------------------------------------------------------
import math
import os
import stat

import pytest

from licop import spice
from licop.spice import SpiceError

# ============================================================================
# Decks
# ============================================================================

DIVIDER = """\
divider
V1   in   0    4
R1   in   out  1k
R2   out  0    3k
.control
op
let out = v(out)
print out
.endc
.end
"""

# RC step response, 50 % point at ln(2) * R * C.
RC = """\
rc step
V1   in   0    pulse(0 1 0 1p 1p 1 2)
R1   in   out  1k
C1   out  0    1n
.tran 1n 5u 0 5n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.end
"""

RANDOM = """\
random parameter
.param r = agauss(1k, 100, 1)
V1   in   0    1
R1   in   0    {r}
.control
op
let current = -i(v1)
print current
.endc
.end
"""


def echo(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"echo deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n"


def fake_ngspice(folder, script):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ============================================================================
# Figures against hand values
# ============================================================================

def test_divider_matches_hand_value(tmp_path):
    figures = spice.run(DIVIDER, ["out"], folder=tmp_path)
    assert figures["out"] == pytest.approx(4 * 3 / (1 + 3), rel=1e-6)


def test_rc_delay_matches_hand_value(tmp_path):
    figures = spice.run(RC, ["delay"], folder=tmp_path)
    assert figures["delay"] == pytest.approx(math.log(2) * 1e3 * 1e-9, rel=0.01)


def test_run_folder_holds_deck_log_and_settings(tmp_path):
    spice.run(DIVIDER, ["out"], folder=tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert f"seed={spice.SEED}" in (tmp_path / "run.sp").read_text()
    assert "out = " in (tmp_path / "run.log").read_text()


def test_seed_is_fixed(tmp_path):
    first = spice.run(RANDOM, ["current"], folder=tmp_path / "first")
    second = spice.run(RANDOM, ["current"], folder=tmp_path / "second")
    other = spice.run(RANDOM, ["current"], folder=tmp_path / "other", seed=2)
    assert first["current"] == second["current"]
    assert first["current"] != other["current"]


# ============================================================================
# Failures that must raise
# ============================================================================

def test_garbled_value_raises(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        spice.run(echo("gain = 0.8x3"), ["gain"], folder=tmp_path)


def test_garbled_tail_raises():
    with pytest.raises(SpiceError, match="garbled"):
        spice.parse("gain = 0.83 volts\n", ["gain"])


def test_non_finite_value_raises():
    with pytest.raises(SpiceError, match="not finite"):
        spice.parse("gain = nan\n", ["gain"])


def test_statistics_lines_are_not_figures():
    log = "out = 3\nStack = 0 bytes.\n"
    assert spice.parse(log, ["out"]) == {"out": 3.0}


def test_repeated_figure_raises():
    with pytest.raises(SpiceError, match="twice"):
        spice.parse("gain = 0.83\ngain = 0.84\n", ["gain"])


def test_repeated_figure_keeps_the_last_when_asked():
    assert spice.parse("xreset = 1.0\nxreset = 1.2\n", ["xreset"], repeats=True) == {
        "xreset": 1.2}



def test_meas_trailer_is_read():
    log = "delay = 6.931e-07 targ= 6.931e-07 trig= 0.000e+00\n"
    assert spice.parse(log, ["delay"]) == {"delay": 6.931e-07}


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match="not printed: gain"):
        spice.run(DIVIDER, ["out", "gain"], folder=tmp_path)


def test_failed_measure_raises(tmp_path):
    deck = RC.replace("val=0.5 rise=1\n", "val=2 rise=1\n")
    with pytest.raises(SpiceError, match="a measure failed"):
        spice.run(deck, ["delay"], folder=tmp_path)


def test_error_line_raises(tmp_path):
    with pytest.raises(SpiceError, match="ngspice reported"):
        spice.run(echo("Error: something went wrong", "gain = 0.83"), ["gain"], folder=tmp_path)


def test_syntax_error_raises(tmp_path):
    deck = DIVIDER.replace("R2   out  0    3k", "Q2   out  nowhere")
    with pytest.raises(SpiceError, match="exited with"):
        spice.run(deck, ["out"], folder=tmp_path)


def test_non_zero_exit_raises(tmp_path):
    executable = fake_ngspice(tmp_path, 'echo "out = 3"\nexit 3')
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(DIVIDER, ["out"], folder=tmp_path / "run", ngspice=executable)


def test_timeout_raises(tmp_path):
    executable = fake_ngspice(tmp_path, "exec sleep 5")
    with pytest.raises(SpiceError, match="ran past"):
        spice.run(DIVIDER, ["out"], folder=tmp_path / "run", ngspice=executable, timeout=0.5)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        spice.run(DIVIDER, ["out"], folder=tmp_path, ngspice=str(tmp_path / "no_ngspice"))


def test_empty_deck_raises(tmp_path):
    with pytest.raises(SpiceError, match="empty"):
        spice.run("", folder=tmp_path)


# ============================================================================
# Models and cells
# ============================================================================

def test_models_write_out_the_corner_section():
    lines = spice.models("ss").splitlines()
    assert lines[0].endswith("sky130.lib.spice section ss")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(path.endswith("continuous/parameters_fet_ss.spice") for path in includes)
    assert not any("parameters_fet_tt" in path for path in includes)
    assert all(path.startswith("/") for path in includes)


def test_unknown_corner_raises():
    with pytest.raises(SpiceError, match="no section"):
        spice.models("xx")


def test_missing_pdk_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="missing"):
        spice.models("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="not set"):
        spice.models("tt")


def test_missing_cell_raises():
    with pytest.raises(SpiceError, match="no schematic"):
        spice.cell("no_such_cell")


def test_compose_puts_header_under_title():
    lines = spice.compose("title\nR1 a 0 1\n.end\n", "tt", 85, ["prim_moscap"], {"vdd": 3.3}).splitlines()
    models = spice.models("tt").splitlines()
    assert lines[0] == "title"
    assert lines[1:1 + len(models)] == models
    rest = lines[1 + len(models):]
    assert rest[0].endswith(os.path.join("cells", "prim_moscap.spice"))
    assert rest[1:4] == [".temp 85", ".param vdd=3.3", ".option gmin=1e-15"]
    assert rest[4] == "R1 a 0 1"


def test_compose_takes_a_header_file_in_place_of_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    lines = spice.compose("title\nR1 a 0 1\n.end\n", cells=["prim_moscap"],
                          header=header).splitlines()
    assert lines[0] == "title"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2].endswith(os.path.join("cells", "prim_moscap.spice"))
    assert lines[3] == "R1 a 0 1"


def test_compose_refuses_a_missing_header_file(tmp_path):
    with pytest.raises(SpiceError, match="no header file"):
        spice.compose("title\n.end\n", header=tmp_path / "absent.spice")


# ============================================================================
# Comparison
# ============================================================================

# the tolerances of the MOS capacitor and source-follower checks
@pytest.mark.parametrize("tolerance", [0.10, 0.02])
@pytest.mark.parametrize("share, expected", [
    (0.99, True), (1.01, False), (-0.99, True), (-1.01, False),
])
def test_agreement_limit_on_both_sides(tolerance, share, expected):
    scale = 1 + share * tolerance
    assert spice.agrees(scale * 0.83, 0.83, tolerance) is expected
    assert spice.agrees(scale * -0.83, -0.83, tolerance) is expected


def test_comparison_rejects_unusable_inputs():
    with pytest.raises(ValueError):
        spice.agrees(1.0, 0.0, 0.1)
    with pytest.raises(ValueError):
        spice.agrees(math.nan, 1.0, 0.1)
    with pytest.raises(ValueError):
        spice.agrees(1.0, 1.0, math.inf)



# ============================================================================
# Command-bench settings
# ============================================================================

def test_setting_reads_the_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert spice.setting("SIGNOFF_VDD") == "3.3"


@pytest.mark.parametrize("value", [None, ""])
def test_missing_setting_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(SpiceError, match="SIGNOFF_VDD is not set"):
        spice.setting("SIGNOFF_VDD")


def test_path_setting_needs_the_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(SpiceError, match="which is missing"):
        spice.path_setting("SIGNOFF_HEADER")
    (tmp_path / "absent.spice").write_text("* header\n")
    assert spice.path_setting("SIGNOFF_HEADER") == tmp_path / "absent.spice"

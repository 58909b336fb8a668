# ----------------------------------------------------------------------------
# test_sfstack_bench.py   SF stack bench against operating points
# ----------------------------------------------------------------------------
import re

import pytest

from licop import spice

CORNER     = "tt"
TEMP       = 27
VDD        = 3.3
FD_LOW     = 2.2
FD_HIGH    = 2.8
SINK       = 0.5e-6
TOLERANCE  = 0.02

SF1  = "@m.xdut.xsf1.msky130_fd_pr__nfet_g5v0d10v5"
SINK_DEVICE = "@m.xdut.xpc.msky130_fd_pr__nfet_g5v0d10v5"

# ============================================================================
# Second calculation
# ============================================================================
# Written apart from the bench, so a wrong bias in either one shows up as a
# difference. The small-signal gain is taken halfway along the FD range.

OPERATING_POINTS = f"""\
sf stack operating points
VDD      vdd  0    {VDD}
VFD      fd   0    {FD_LOW}
IREF     vdd  vpc  {SINK}
XMIRROR  vpc  vpc  0    0    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDUT     vdd  fd   x    vpc  0    prim_sf_stack
.control
op
let x_low = v(x)
print x_low
alter vfd dc={FD_HIGH}
op
let x_high = v(x)
print x_high
alter vfd dc={(FD_LOW + FD_HIGH) / 2}
op
let gm = {SF1}[gm]
let gmbs = {SF1}[gmbs]
let gds = {SF1}[gds]
let gsink = {SINK_DEVICE}[gds]
let small_signal = gm / (gm + gmbs + gds + gsink)
let sink_current = {SINK_DEVICE}[id]
print small_signal sink_current
.endc
.end
"""


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sfstack")
    deck = spice.compose(spice.bench("sfstack"), CORNER, TEMP, ["prim_sf_stack"], {"vdd": VDD})
    figures = spice.run(deck, ["gain"], folder=folder)
    return figures, (folder / "run.log").read_text()


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sfstack_op")
    deck = spice.compose(OPERATING_POINTS, CORNER, TEMP, ["prim_sf_stack"])
    return spice.run(deck, ["x_low", "x_high", "small_signal", "sink_current"], folder=folder)


# ============================================================================
# Checks
# ============================================================================

def test_bench_takes_supply_from_vdd():
    assert re.search(r"^VDD\s+vdd\s+0\s+\{vdd\}", spice.bench("sfstack"), re.MULTILINE)


def test_bench_prints_gain_once(bench_run):
    figures, log = bench_run
    assert list(figures) == ["gain"]
    assert len(re.findall(r"^gain = ", log, re.MULTILINE)) == 1
    assert 0.80 <= figures["gain"] < 1


def test_sink_carries_reference_current(operating_points):
    assert spice.agrees(operating_points["sink_current"], SINK, 0.10)


def test_gain_matches_two_operating_points(bench_run, operating_points):
    gain = bench_run[0]["gain"]
    secant = (operating_points["x_high"] - operating_points["x_low"]) / (FD_HIGH - FD_LOW)
    assert spice.agrees(gain, secant, TOLERANCE), f"bench {gain:.5f}, operating points {secant:.5f}"


def test_gain_matches_small_signal(bench_run, operating_points):
    gain = bench_run[0]["gain"]
    small_signal = operating_points["small_signal"]
    assert spice.agrees(gain, small_signal, TOLERANCE), f"bench {gain:.5f}, gm ratio {small_signal:.5f}"

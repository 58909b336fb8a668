# ----------------------------------------------------------------------------
# test_rowdrv_measures.py   psc measures on stand-in pixels, row edges
# ----------------------------------------------------------------------------
import concurrent.futures
import importlib.util
from pathlib import Path

import pytest

from licop import schematic, spice

ROOT = Path(__file__).resolve().parent.parent

# N1 and N2 of each stand-in pixel are sources. N2 steps down by drop at the
# S1 and PC edge; the twins keep their level unless told otherwise.
STAND_IN = """
.subckt pixel8t RST TG PC S1 S2 SEL COL VDD VSS PD drop=0 n2=1.3 early=0
VN1 n1 0 0.2
VN2 n2 0 PWL(0 {{n2}} {transfer}u {{n2}} {transfer_end}u {{n2-early}} {edge}u {{n2-early}}
+ {edge_end}u {{n2-early-drop}})
RPD PD 0 1meg
RRST RST 0 1meg
RTG TG 0 1meg
RPC PC 0 1meg
RS1 S1 0 1meg
RS2 S2 0 1meg
RSEL SEL 0 1meg
.ends
"""


def generator():
    spec = importlib.util.spec_from_file_location("make_psc", ROOT / "tools" / "make_psc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(settings):
    """Figures of the psc measures with per-pixel stand-in settings."""
    make_psc = generator()
    text = make_psc.common()
    for pixel, values in settings.items():
        marker = f"X{pixel:<6} "
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith(marker))
        lines[index] += " " + " ".join(f"{key}={value}" for key, value in values.items())
        text = "\n".join(lines)
    stand_in = STAND_IN.format(transfer=make_psc.TRANSFER + 0.1,
                               transfer_end=make_psc.TRANSFER + 0.2,
                               edge=make_psc.EDGE + 0.1, edge_end=make_psc.EDGE + 0.2)
    deck = "psc stand-in\n" + stand_in + text + ".end\n"
    composed = spice.compose(deck, "tt", 27, params={"vdd": 3.3, "vboost": 4.0})
    return spice.run(composed, ("atten_mv", "atten_pct", "loss_transfer_mv", "loss_mid_mv"))


@pytest.mark.parametrize("first, second", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_worst_row_is_taken_in_either_order(first, second):
    figures = measure({"pa3": {"drop": first}, "pa12": {"drop": second}})
    assert figures["atten_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["atten_pct"] == pytest.approx(100 * 5e-3 / 1.1, rel=1e-3)


def test_a_drop_common_to_pixel_and_twin_cancels():
    figures = measure({"pa5": {"drop": 0.01}, "pb5": {"drop": 0.01}})
    assert figures["atten_mv"] == pytest.approx(0, abs=0.01)


def test_loss_during_transfer_is_kept_apart_from_the_edge():
    figures = measure({"pa7": {"early": 0.2}})
    assert figures["loss_transfer_mv"] == pytest.approx(200, abs=0.1)
    assert figures["atten_mv"] == pytest.approx(0, abs=0.01)


def test_mid_scale_loss_comes_from_its_own_pair():
    figures = measure({"pc15": {"drop": 3e-3}})
    assert figures["loss_mid_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["atten_mv"] == pytest.approx(0, abs=0.01)


def test_twin_without_a_reset_level_gives_no_figure():
    with pytest.raises(spice.SpiceError, match="not printed"):
        measure({"pb4": {"n2": 0.5}})


# ============================================================================
# Row edges
# ============================================================================

POINTS = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 85)]
VBOOST = {"tt": 4.0, "ss": 3.9, "ff": 4.1}


def edges(point):
    corner, temp = point
    deck = spice.compose(spice.bench("rowedges"), corner, temp, cells=("rowdrv_row",),
                         params={"vdd": 3.3, "vboost": VBOOST[corner]})
    return point, spice.run(deck, ("s1_fall_ns", "s2_fall_ns", "rst_settle_ns", "rst_low_mv"))


@pytest.fixture(scope="module")
def row_edges():
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        return dict(pool.map(edges, POINTS))


def test_s1_and_s2_never_fall_faster_than_50_ns(row_edges):
    for point, figures in row_edges.items():
        assert figures["s1_fall_ns"] >= 50, point
        assert figures["s2_fall_ns"] >= 50, point


def test_rst_reaches_vrstl_before_the_fd_reset_phase_ends(row_edges):
    # the pixel sequence ends the FD reset phase 90 ns after RST falls
    for point, figures in row_edges.items():
        assert figures["rst_settle_ns"] < 90, point
        assert abs(figures["rst_low_mv"]) <= 10, point


def test_s1_fall_matches_the_pull_down_current(row_edges):
    # Second method: a DC sweep of the lone pull-down at full gate drive,
    # integrated as t = C dV / I(V) from 90 % to 10 % of VDD. The line's
    # 4 pF and the pull-down's own drain junction are the load; the first
    # stage drives the gate up within a few ns, which the integral ignores.
    device = schematic.load("rowdrv_row").device("XS1N2")
    size = " ".join(f"{key}={device.size(key):g}" for key in ("w", "l", "ad", "as", "pd", "ps"))
    deck = f"""s1 pull-down sweep
XN d g 0 0 {device.model} {size}
VG g 0 3.3
VD d 0 3.3
.control
dc VD 0.3 3.0 0.01
wrdata sweep.txt -i(VD)
.endc
.end
"""
    folder = ROOT / "build" / "test_rowdrv_sweep"
    spice.run(spice.compose(deck, "tt", 27), folder=folder)
    import numpy
    data = numpy.loadtxt(folder / "sweep.txt")
    voltage, current = data[:, 0], data[:, 1]
    window = (voltage >= 0.33) & (voltage <= 2.97)
    seconds = numpy.trapezoid(4e-12 / current[window], voltage[window])
    assert row_edges[("tt", 27)]["s1_fall_ns"] == pytest.approx(seconds * 1e9, rel=0.15)

# ----------------------------------------------------------------------------
# test_moscap_capacitance.py   MOS capacitor against oxide hand value
# ----------------------------------------------------------------------------
import pytest

from licop import spice

# ============================================================================
# Hand calculation
# ============================================================================
# The values are those of the kit's model card for nfet_g5v0d10v5 in the bin
# that holds W 3 um, L 3 um (nhv_model.31): toxe 11.6 nm, epsrox 3.9, dlc
# 66.0 nm and cgso = cgdo = 0.2755 fF/um at tt.

EPSILON_0  = 8.854e-12
EPSROX     = 3.9
TOXE       = 11.6e-9
DLC        = 66.0e-9
CGSO       = 2.754679e-10
WIDTH      = 3e-6
LENGTH     = 3e-6
BIAS       = 1.5
TOLERANCE  = 0.10


def hand_capacitance():
    """Gate oxide over the C-V length, plus both gate overlaps."""
    oxide = EPSROX * EPSILON_0 / TOXE
    channel = oxide * WIDTH * (LENGTH - 2 * DLC)
    overlap = 2 * CGSO * WIDTH
    return channel + overlap


# ============================================================================
# Simulation
# ============================================================================

DECK = f"""\
moscap capacitance
VTOP   top  0    dc {BIAS} ac 1
XCAP   top  0    prim_moscap
.control
ac lin 1 1k 1k
let capacitance = imag(-i(vtop)) / (2 * pi * real(frequency))
print capacitance
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    deck = spice.compose(DECK, "tt", 27, ["prim_moscap"])
    folder = tmp_path_factory.mktemp("moscap")
    return spice.run(deck, ["capacitance"], folder=folder)["capacitance"]


# ============================================================================
# Checks
# ============================================================================

def test_hand_value_is_near_the_plan_estimate():
    assert hand_capacitance() == pytest.approx(26e-15, rel=0.10, abs=0)


def test_simulated_capacitance_matches_hand_value(simulated):
    assert spice.agrees(simulated, hand_capacitance(), TOLERANCE), (
        f"simulated {simulated * 1e15:.2f} fF, hand {hand_capacitance() * 1e15:.2f} fF"
    )


def test_wrong_readings_fail_the_comparison():
    hand = hand_capacitance()
    assert not spice.agrees(2 * hand, hand, TOLERANCE)
    assert not spice.agrees(hand / 2, hand, TOLERANCE)



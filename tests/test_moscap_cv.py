# ----------------------------------------------------------------------------
# test_moscap_cv.py   MOS capacitor flatness over the signal range
# ----------------------------------------------------------------------------
import pytest

from licop import spice

# storage range from the capacitor knee to the highest reset level
FLAT_BIASES = (0.9, 1.5, 2.2, 3.0)
FLATNESS    = 0.03
LOW_BIAS    = 0.3

DECK = """\
moscap c-v
VTOP   top  0    dc 0 ac 1
XCAP   top  0    prim_moscap
.control
{points}
.endc
.end
"""

POINT = """\
alter vtop dc = {bias}
ac lin 1 1k 1k
let c{index} = imag(-i(vtop)) / (2 * pi * real(frequency))
print c{index}
"""


def curve_at(folder, biases, corner="tt"):
    """Capacitance at each bias, from one ngspice run."""
    points = "".join(POINT.format(bias=bias, index=index) for index, bias in enumerate(biases))
    deck = spice.compose(DECK.format(points=points), corner, 27, ["prim_moscap"])
    figures = spice.run(deck, [f"c{index}" for index in range(len(biases))], folder=folder)
    return {bias: figures[f"c{index}"] for index, bias in enumerate(biases)}


def spread(values):
    """Largest deviation from the mean, relative to the mean."""
    if not values:
        raise ValueError("no capacitance values")
    mean = sum(values) / len(values)
    return max(abs(value - mean) for value in values) / mean


@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def curve(request, tmp_path_factory):
    return curve_at(tmp_path_factory.mktemp("cv"), FLAT_BIASES + (LOW_BIAS,), request.param)


def test_flat_above_the_knee(curve):
    values = [curve[bias] for bias in FLAT_BIASES]
    assert spread(values) <= FLATNESS, {bias: f"{value * 1e15:.2f} fF" for bias, value in curve.items()}


def test_depleted_below_the_knee(curve):
    # near 0.3 V the channel is not yet formed, so the plate loses about 40 %
    assert curve[LOW_BIAS] < 0.75 * curve[1.5]


def test_spread_is_symmetric_and_catches_a_step():
    assert spread([26e-15, 26.5e-15]) == pytest.approx(spread([26.5e-15, 26e-15]))
    assert spread([26e-15, 27e-15]) > FLATNESS / 2
    assert spread([26e-15, 28e-15]) > FLATNESS
    with pytest.raises(ValueError):
        spread([])

# ----------------------------------------------------------------------------
# test_storage.py   storage-node capacitance and leakage
# ----------------------------------------------------------------------------
import pytest

from licop import storage
from licop.storage import StorageError

# two held nodes: p behind 1 kohm from port A, q with a 1 Gohm leak
TOY = """\
* toy cell
.subckt toy A VSS
R1 A p 1k
C1 p VSS 10f
C2 q VSS 30f
C3 p q 2f
RL q VSS 1G
.ends toy
"""


# ============================================================================
# Netlist
# ============================================================================

def test_probe_appends_the_nodes():
    text = storage.probe(TOY, "toy", ["p", "q"])
    assert ".subckt toy_probe A VSS p q" in text
    assert "C3 p q 2f" in text


def test_probe_reads_continued_ports():
    text = TOY.replace(".subckt toy A VSS", ".subckt toy A\n+ VSS")
    assert ".subckt toy_probe A VSS q\n" in storage.probe(text, "toy", ["q"])


@pytest.mark.parametrize("text, nodes, message", [
    (TOY, ["c"], "no net c"),
    (TOY, ["A"], "already a port"),
    (TOY, ["a"], "already a port"),
    (TOY, ["p q"], "not a net name"),
    (TOY.replace(".ends toy", ""), ["p"], "no .ends"),
    (TOY.replace("toy", "other"), ["p"], "0 subcircuits"),
    (TOY + TOY, ["p"], "2 subcircuits"),
])
def test_probe_refuses(text, nodes, message):
    with pytest.raises(StorageError, match=message):
        storage.probe(text, "toy", nodes)


# ============================================================================
# Simulation against hand values
# ============================================================================

def test_capacitances_by_hand(tmp_path):
    found = storage.capacitances(TOY, "toy", ["port", "0"], {"p": 1.0, "q": 2.0},
                                 {"port": 1.0}, folder=tmp_path)
    # each node sees its own capacitor and the 2 fF between them
    assert found["p"] == pytest.approx(12e-15, rel=1e-3, abs=0)
    assert found["q"] == pytest.approx(32e-15, rel=1e-3, abs=0)


def test_capacitances_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    found = storage.capacitances(TOY, "toy", ["port", "0"], {"p": 1.0, "q": 2.0},
                                 {"port": 1.0}, folder="relative")
    assert found["p"] == pytest.approx(12e-15, rel=1e-3, abs=0)


def test_leakage_by_hand(tmp_path):
    found = storage.leakages(TOY, "toy", ["port", "0"], {"p": 1.0, "q": 2.0},
                             {"port": 1.0}, folder=tmp_path)
    # q loses 2 V over 1 Gohm, p sits at its port's level
    assert found["q"] == pytest.approx(2e-9, rel=1e-3)
    assert abs(found["p"]) < 1e-15
    assert storage.drift(found["q"], 32e-15, 10e-3) == pytest.approx(-625.0, rel=1e-3)


def test_leakage_sign_follows_the_current(tmp_path):
    found = storage.leakages(TOY, "toy", ["port", "0"], {"q": -1.0}, {"port": 1.0},
                             folder=tmp_path)
    assert found["q"] == pytest.approx(-1e-9, rel=1e-3)


@pytest.mark.parametrize("held, sources", [({}, {}), ({"p": float("nan")}, {}),
                                           ({"p": 1.0}, {"port": "high"})])
def test_bias_refused(tmp_path, held, sources):
    with pytest.raises(StorageError):
        storage.capacitances(TOY, "toy", ["port", "0"], held, sources, folder=tmp_path)


# ============================================================================
# Hand figures
# ============================================================================

def test_ratio_in_both_orders():
    assert storage.ratio(10e-15, 30e-15) == pytest.approx(0.25)
    assert storage.ratio(30e-15, 10e-15) == pytest.approx(0.75)


@pytest.mark.parametrize("first, second", [(0.0, 1e-15), (1e-15, -1e-15),
                                           (float("nan"), 1e-15)])
def test_ratio_refuses(first, second):
    with pytest.raises(StorageError):
        storage.ratio(first, second)


@pytest.mark.parametrize("leakage, capacitance, time", [(1e-15, 0.0, 1e-2),
                                                        (float("inf"), 1e-15, 1e-2),
                                                        (1e-15, 1e-15, -1.0)])
def test_drift_refuses(leakage, capacitance, time):
    with pytest.raises(StorageError):
        storage.drift(leakage, capacitance, time)


# ============================================================================
# Coupling
# ============================================================================

def test_matrix_by_hand(tmp_path):
    found = storage.matrix(TOY, "toy", ["port", "0"], {"p": 1.0, "q": 2.0}, {"port": 1.0},
                           folder=tmp_path)
    assert found[("p", "q")] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found[("q", "p")] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found[("q", "q")] == pytest.approx(32e-15, rel=1e-3, abs=0)


def test_coupled_in_both_directions():
    matrix = {("p", "p"): 12e-15, ("q", "q"): 32e-15, ("p", "q"): 2e-15, ("q", "p"): 2e-15}
    # q moving 1.2 V moves p by 2/12 of it, and p moving moves q by 2/32
    assert storage.coupled(matrix, "p", {"q": 1.2}) == pytest.approx(0.2)
    assert storage.coupled(matrix, "q", {"p": -1.6}) == pytest.approx(-0.1)


@pytest.mark.parametrize("node, moves", [("p", {"p": 1.0}), ("p", {"r": 1.0}),
                                         ("r", {"p": 1.0})])
def test_coupled_refuses(node, moves):
    matrix = {("p", "p"): 12e-15, ("q", "q"): 32e-15, ("p", "q"): 2e-15}
    with pytest.raises(StorageError):
        storage.coupled(matrix, node, moves)


# ============================================================================
# Levels
# ============================================================================

def test_levels_by_hand(tmp_path):
    # with q held, nothing flows in R1, so p sits at the port's level
    found = storage.levels(TOY, "toy", ["port", "0"], {"q": 2.0}, {"port": 1.25}, ["p"],
                           folder=tmp_path)
    assert found["p"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("probes", [[], ["p q"]])
def test_levels_refuse(tmp_path, probes):
    with pytest.raises(StorageError):
        storage.levels(TOY, "toy", ["port", "0"], {"q": 2.0}, {"port": 1.0}, probes,
                       folder=tmp_path)

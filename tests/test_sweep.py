# ----------------------------------------------------------------------------
# test_sweep.py   size list, sweep cells and the pair-match figure
# ----------------------------------------------------------------------------
import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from licop import draw, netlist, schematic, spice, storage, sweep
from licop.draw import DrawError
from licop.primitives import __main__ as command
from licop.primitives import kinds

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ============================================================================
# Size list
# ============================================================================

def test_size_list_names_every_kind():
    assert set(sweep.load()) == set(kinds.KINDS)


def test_size_list_holds_the_trial_sizes():
    found = sweep.load()
    pairs = {(size["w"], size["l"]) for size in found["switch_pair"]}
    assert {(0.6, 1), (0.6, 2), (1.0, 0.5), (1.02, 1), (1.725, 1), (2.72, 1)} <= pairs
    assert (0.89, 0.5) in {(size["w"], size["l"]) for size in found["nmos"]}
    assert (0.6, 0.5, 4) in {(size["w"], size["l"], size["nf"]) for size in found["fingers_n"]}
    widths = {size["w"] for size in found["moscap"] if size["l"] == 2.5}
    period = {round(4.0 + 0.005 * step, 3) for step in range(68)}
    assert period | {0.6, 2.3} <= widths


@pytest.mark.parametrize("kind_name", sorted(kinds.KINDS))
def test_size_list_reaches_six_um(kind_name):
    sizes = sweep.load()[kind_name]
    assert max(size["w"] for size in sizes) >= 6.0


@pytest.mark.parametrize("kind_name, entry", [
    (kind_name, entry) for kind_name, entries in sweep.refused().items() for entry in entries])
def test_refused_sizes_are_refused(kind_name, entry):
    with pytest.raises(DrawError):
        kinds.draw(draw.new_layout(), "refused", kind_name, entry)


@pytest.mark.parametrize("text, message", [
    ("[moscap]\nsizes = [[1, 1]\n", "is not TOML"),
    ("[nokit]\nsizes = [[1, 1]]\n", "no primitive kind 'nokit'"),
    ("[moscap]\nsize = [[1, 1]]\n", "needs a list named sizes"),
    ("[moscap]\nsizes = []\n", "lists no sizes"),
    ("[moscap]\nsizes = [[1]]\n", "needs w, l"),
    ("[moscap]\nsizes = [[1, \"1\"]]\n", "must be a number"),
    ("[moscap]\nsizes = [[1, 1, \"pfet\", \"pfet\"]]\n", "takes no model2"),
    ("[strap]\nsizes = [[1, 2, \"nfet\"]]\n", "takes no model"),
    ("[fingers_n]\nsizes = [[1, 1, 2.5]]\n", "nf = 2.5"),
    ("[moscap]\nsizes = [[1, 1]]\nextra = 1\n", "unknown keys extra"),
    ("", "lists no primitive kind"),
])
def test_garbled_size_list_fails(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DrawError, match=message):
        sweep.load(path)


def test_missing_size_list_fails(tmp_path):
    with pytest.raises(DrawError, match="cannot read the size list"):
        sweep.load(tmp_path / "none.toml")


# ============================================================================
# Sweep cells
# ============================================================================

SIZES = [{"w": 1.0, "l": 0.5}, {"w": 0.6, "l": 2.0}]


def test_variants_keep_their_own_ports():
    canvas = sweep.sweep_cell(draw.new_layout(), "nmos", SIZES)
    assert canvas.circuit.ports == ["D_1", "G_1", "S_1", "D_2", "G_2", "S_2", "VSS"]


def test_variant_netlist_equals_the_lone_cell():
    canvas = sweep.sweep_cell(draw.new_layout(), "nmos", SIZES)
    swept = schematic.parse(netlist.subckt("swept", canvas), "swept")
    for index, size in enumerate(SIZES, start=1):
        alone = kinds.draw(draw.new_layout(), "alone", "nmos", size)
        (device,) = schematic.parse(netlist.subckt("alone", alone), "alone").devices
        twin = swept.device(f"XM1_{index}")
        assert twin.params == device.params
        assert twin.nodes == [f"{node}_{index}" if node != "VSS" else node
                              for node in device.nodes]


def test_ring_net_is_one_rail():
    canvas = sweep.sweep_cell(draw.new_layout(), "moscap", [{"w": 1.0, "l": 1.0}] * 3)
    labels = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("met1_label"))
              .each() if shape.is_text()]
    assert labels.count("BOT") == 1
    assert sorted(label for label in labels if label != "BOT") == ["TOP_1", "TOP_2", "TOP_3"]


def test_refused_size_names_its_place():
    with pytest.raises(DrawError, match=r"size 2 \(w=0\.4 l=1\)"):
        sweep.sweep_cell(draw.new_layout(), "moscap", [{"w": 1.0, "l": 1.0},
                                                       {"w": 0.4, "l": 1.0}])


# the committed schematics are what the generators make now
def test_committed_sweep_schematics_are_current(tmp_path):
    sweep.build_all(tmp_path / "gds", tmp_path / "spice")
    for path in sorted((tmp_path / "spice").glob("*.spice")):
        assert (CELLS / path.name).read_text() == path.read_text(), path.name
    assert len(list((tmp_path / "spice").glob("*.spice"))) == len(kinds.KINDS)


# ============================================================================
# One cell from the command line
# ============================================================================

def test_command_writes_a_signable_cell(tmp_path):
    assert command.main(["moscap", "--w", "4", "--l", "2.5", "--name", "mycap",
                         "--out", str(tmp_path)]) == 0
    config = tomllib.loads((tmp_path / "mycap.toml").read_text())
    assert config["library"]["cells"] == ["mycap"]
    assert (tmp_path / config["library"]["layout"].format(cell="mycap")).is_file()
    (device,) = schematic.load("mycap", tmp_path).devices
    assert (device.params["w"], device.params["l"]) == (4.0, 2.5)


@pytest.mark.parametrize("argv", [
    ["moscap", "--w", "4", "--l", "2.5", "--nf", "2"],
    ["fingers_n", "--w", "1", "--l", "0.5", "--nf", "3"],
    ["moscap", "--w", "0.4", "--l", "2.5"],
    ["moscap", "--w", "4e-6", "--l", "2.5"],
])
def test_command_refuses(tmp_path, argv):
    try:
        status = command.main(argv + ["--name", "cell", "--out", str(tmp_path)])
    except SystemExit as exit_code:
        status = exit_code.code
    assert status != 0
    assert not (tmp_path / "cell.gds").exists()


def test_command_refuses_a_bad_name(tmp_path):
    assert command.main(["moscap", "--w", "1", "--l", "1", "--name", "my cap",
                         "--out", str(tmp_path)]) == 1


# ============================================================================
# Pair matching
# ============================================================================

# |1 - 1.0101| over 1.00505 is 1.005 %, just past the sweep's 1 % row
def test_mismatch_by_hand():
    worst, where = storage.mismatch_pct([(1e-15, 1.0101e-15)])
    assert worst == pytest.approx(0.0101 / 1.00505 * 100)
    assert worst > 1.0
    assert storage.mismatch_pct([(1e-15, 1.0099e-15)])[0] < 1.0


@pytest.mark.parametrize("pairs, expected", [
    ([(1.0, 1.02), (1.0, 1.01)], 0),
    ([(1.0, 1.01), (1.0, 1.02)], 1),
    ([(1.02, 1.0), (1.0, 1.01)], 0),
])
def test_mismatch_picks_the_worst_pair(pairs, expected):
    assert storage.mismatch_pct(pairs)[1] == expected


@pytest.mark.parametrize("pairs", [[], [(1.0,)], [(1.0, -1.0)], [(1.0, math.nan)],
                                   [(1.0, "1")]])
def test_mismatch_refuses_garbled_pairs(pairs):
    with pytest.raises(storage.StorageError):
        storage.mismatch_pct(pairs)


def test_pairmatch_reads_wrapped_ports(tmp_path):
    bench = load_bench("pairmatch")
    path = tmp_path / "flat.spice"
    path.write_text(".subckt prim_sweep_cap_pair C1_1 C2_1\n+ C1_2 C2_2 VSS\nX0 a b c\n.ends\n")
    assert bench.ports(path) == ["C1_1", "C2_1", "C1_2", "C2_2", "VSS"]
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.ports(path)


def test_pairmatch_needs_signoff(monkeypatch):
    bench = load_bench("pairmatch")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_DIR is not set"):
        bench.main()


def test_pairmatch_needs_its_netlist(monkeypatch, tmp_path):
    bench = load_bench("pairmatch")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SpiceError, match="SIGNOFF_NETLIST names .*missing"):
        bench.main()


# ideal 10 fF and 10.1 fF plates: the hand values are 10 fF and 0.1/10.05 = 0.995 %
def test_pairmatch_reads_known_capacitors(monkeypatch, tmp_path, capsys):
    bench = load_bench("pairmatch")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    cells = tmp_path / "flat.spice"
    cells.write_text(".subckt prim_sweep_cap_pair C1_1 C2_1 C1_2 C2_2 VSS\n"
                     "CA C1_1 VSS 10f\nCB C2_1 VSS 10.1f\nCC C1_2 VSS 20f\nCD C2_2 VSS 20f\n"
                     ".ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", cells)):
        monkeypatch.setenv(name, str(value))
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["smallest_ff"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["mismatch_pct"]) == pytest.approx(0.1 / 10.05 * 100, rel=1e-3)
    assert printed["worst_pair"] == "1"

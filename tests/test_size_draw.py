# ----------------------------------------------------------------------------
# test_size_draw.py   random size score and its report reading
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from licop.primitives import kinds

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "size_draw.py"

spec = importlib.util.spec_from_file_location("size_draw", TOOL)
size_draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size_draw)

NARROW = {"w": 0.14, "l": 2.0}
WIDE   = {"w": 4.0, "l": 20.0}


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


# ============================================================================
# Drawn sizes
# ============================================================================

def test_same_seed_same_sizes():
    first = size_draw.draw_sizes(7, 40)
    second = size_draw.draw_sizes(7, 40)
    assert [(one.kind, one.size) for one in first] == [(one.kind, one.size) for one in second]


def test_other_seed_other_sizes():
    first = size_draw.draw_sizes(7, 40)
    second = size_draw.draw_sizes(8, 40)
    assert [one.size for one in first] != [one.size for one in second]


def test_kinds_taken_in_turn():
    samples = size_draw.draw_sizes(1, 25, ["strap", "nmos"])
    assert [one.kind for one in samples[:4]] == ["strap", "nmos", "strap", "nmos"]
    assert {one.kind for one in size_draw.draw_sizes(1, 20)} == set(kinds.KINDS)


# limits of the primitives as the device table and the generators give them
MOS = {"nfet": (0.42, 0.5), "pfet": (0.42, 0.5), "native": (0.42, 0.9)}


def within(value, low, high):
    return on_grid(value) and low - 1e-9 <= value <= high + 1e-9


def test_every_size_on_grid_and_in_range():
    models = set()
    for sample in size_draw.draw_sizes(11, 3000):
        size, kind = sample.size, sample.kind
        if kind == "photodiode":
            assert within(size["w"], 0.33, 8) and within(size["l"], 0.37, 8), size
        elif kind == "strap":
            assert within(size["w"], 0.14, 6), size
            assert within(size["l"], max(2, size["w"]), 20), size
        else:
            pairs = [("w", "l", "model"), ("w2", "l2", "model2")] if "w2" in size \
                else [("w", "l", "model")]
            for w, l, model in pairs:
                name = size.get(model, "pfet" if kind == "fingers_p" else "nfet")
                models.add((kind, name))
                least_w, least_l = MOS[name]
                assert within(size[w], least_w, 6) and within(size[l], least_l, 6), size
            if kind.startswith("fingers"):
                assert size["nf"] in (2, 4, 6, 8), size
    assert ("series_pair", "native") in models and ("series_pair", "nfet") in models
    assert not any(name == "native" for kind, name in models if kind != "series_pair")


# ============================================================================
# Markers and variants
# ============================================================================

@pytest.fixture(scope="module")
def straps(tmp_path_factory):
    """Sweep cells of a narrow and a wide strap, in both orders."""
    folder = tmp_path_factory.mktemp("straps")
    pairs = {"narrow_first": (NARROW, WIDE), "wide_first": (WIDE, NARROW)}
    return {name: size_draw.write_cell(folder, name, "strap",
                                       [size_draw.Sample("strap", dict(size)) for size in sizes])
            for name, sizes in pairs.items()}


def drc_item(cell, text, rule="m1.2"):
    return {"drc": [{"name": f"{cell}/{rule}", "status": "fail", "text": text}],
            "lvs": [{"name": cell, "status": "pass", "text": ""}]}


@pytest.mark.parametrize("name, wide", [("narrow_first", 1), ("wide_first", 0)])
def test_marker_picks_its_variant(straps, name, wide):
    cell = straps[name]
    assert cell.members[wide].size["w"] == WIDE["w"]
    x1, y1, x2, y2 = cell.boxes[wide]
    text = f"Magic: 1 of 'Metal1 spacing < 0.14um (m1.2)' at ({(x1 + x2) / 2:g}, {y2 - 0.1:g})"
    found, unsure = size_draw.findings(cell, drc_item(name, text))
    assert found[wide] == [("drc", "m1.2")]
    assert found[1 - wide] == []
    assert unsure == {0: set(), 1: set()}


def test_marker_between_variants_fails(straps):
    cell = straps["narrow_first"]
    gap = (cell.boxes[0][2] + cell.boxes[1][0]) / 2
    text = f"KLayout: 1 of 'm1.2' at ({gap:g}, 0.05)"
    with pytest.raises(size_draw.CannotRun, match="outside every variant"):
        size_draw.findings(cell, drc_item("narrow_first", text))


def test_unlisted_markers_leave_the_other_variants_open(straps):
    cell = straps["wide_first"]
    text = "Magic: 5 of 'm1.2' at (1, 1), (2, 1), (3, 1) and 2 more"
    found, unsure = size_draw.findings(cell, drc_item("wide_first", text))
    assert found[0] == [("drc", "m1.2")]
    assert unsure == {0: set(), 1: {"drc"}}


def test_failed_lvs_leaves_every_variant_open(straps):
    cell = straps["wide_first"]
    report = {"drc": [{"name": "wide_first", "status": "pass", "text": "no violation"}],
              "lvs": [{"name": "wide_first", "status": "fail", "text": "nets differ"}]}
    found, unsure = size_draw.findings(cell, report)
    assert found == {0: [], 1: []}
    assert unsure == {0: {"lvs"}, 1: {"lvs"}}


@pytest.mark.parametrize("text", [
    "Magic: 1 of 'm1.2' at somewhere",
    "Magic: 2 of 'm1.2' at (1, 1)",
    "Magic: 1 of 'm1.2' at (1, 1); (2, 2)",
])
def test_unparsed_location_fails(text):
    with pytest.raises(size_draw.CannotRun):
        size_draw.markers(text)


def test_markers_read_back():
    text = "KLayout: 4 of 'poly spacing (poly.2) at (0, 0)' at (1.5, -2), (3e-05, 4) and 2 more"
    assert size_draw.markers(text) == ([(1.5, -2.0), (3e-05, 4.0)], 2)


def lvs_report(names, failing):
    return {"drc": [{"name": name, "status": "pass", "text": "no violation"} for name in names],
            "lvs": [{"name": name, "status": "fail" if name in failing else "pass",
                     "text": "nets differ" if name in failing else "match"} for name in names]}


@pytest.mark.parametrize("failing_alone, expected", [
    ((), ["lvs of the sweep cell only: nets differ"] * 2),
    (("swept_alone2",), [None, "lvs: nets differ"]),
])
def test_lvs_failure_is_placed_by_the_sizes_alone(tmp_path, monkeypatch, failing_alone,
                                                  expected):
    samples = [size_draw.Sample("strap", dict(size)) for size in (NARROW, WIDE)]
    cell = size_draw.write_cell(tmp_path, "swept", "strap", samples)
    _, unsure = size_draw.findings(cell, lvs_report(["swept"], ["swept"]))
    for index, sample in enumerate(samples):
        sample.unsure = unsure[index]

    def alone(folder, config, cells):
        return lvs_report([one.name for one in cells], failing_alone)

    monkeypatch.setattr(size_draw, "sign_off", alone)
    size_draw.second_round(tmp_path, [cell])
    assert [sample.reasons[0] if sample.reasons else None for sample in samples] == expected


# ============================================================================
# Report
# ============================================================================

FAKE = """\
#!/bin/sh
mkdir -p build/signoff/draw
{write}
"""


def fake_signoff(folder, monkeypatch, report=None):
    """A signoff on PATH that writes report, or no report at all."""
    tools = folder / "tools"
    tools.mkdir()
    write = f"cat > build/signoff/draw/report.json <<'END'\n{json.dumps(report)}\nEND" \
        if report else "exit 1"
    script = tools / "signoff"
    script.write_text(FAKE.format(write=write))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def one_cell():
    return [size_draw.Cell("size_draw_strap", [size_draw.Sample("strap", dict(NARROW))],
                           [(0, 0, 4.5, 0.14)])]


def test_missing_report_fails(tmp_path, monkeypatch):
    stale = tmp_path / "build" / "signoff" / "draw" / "report.json"
    stale.parent.mkdir(parents=True)
    stale.write_text(json.dumps({"checks": {}}))
    fake_signoff(tmp_path, monkeypatch)
    with pytest.raises(size_draw.CannotRun, match="was not written"):
        size_draw.sign_off(tmp_path, "draw", one_cell())


def test_report_without_drc_fails(tmp_path, monkeypatch):
    lvs = {"status": "pass", "items": [{"name": "size_draw_strap", "status": "pass",
                                        "text": "2 devices and 4 ports match"}]}
    fake_signoff(tmp_path, monkeypatch, {"checks": {"lvs": lvs}})
    with pytest.raises(size_draw.CannotRun, match="no drc check"):
        size_draw.sign_off(tmp_path, "draw", one_cell())


def test_report_without_the_cell_fails(tmp_path):
    path = tmp_path / "report.json"
    item = {"name": "other", "status": "pass", "text": ""}
    path.write_text(json.dumps({"checks": {"drc": {"items": [item]}, "lvs": {"items": [item]}}}))
    with pytest.raises(size_draw.CannotRun, match="judged no size_draw_strap"):
        size_draw.read_report(path, ["size_draw_strap"])


def test_error_item_fails():
    cell = one_cell()[0]
    report = {"drc": [{"name": cell.name, "status": "error", "text": "deck crashed"}],
              "lvs": [{"name": cell.name, "status": "pass", "text": ""}]}
    with pytest.raises(size_draw.CannotRun, match="could not run"):
        size_draw.findings(cell, report)


def test_missing_signoff_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert size_draw.main(["--seed", "1", "--count", "2", "--kinds", "strap",
                           "--out", str(tmp_path / "out")]) != 0


# ============================================================================
# Whole run
# ============================================================================

# six sizes take about 6 s of signoff
def test_six_sizes_end_to_end(tmp_path):
    run = subprocess.run([sys.executable, str(TOOL), "--seed", "1", "--count", "6",
                          "--out", str(tmp_path)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    last = run.stdout.strip().splitlines()[-1]
    counts = re.fullmatch(r"clean (\d+), failing (\d+), refused (\d+) of 6 sizes", last)
    assert counts, run.stdout
    assert sum(map(int, counts.groups())) == 6
    assert (tmp_path / "build" / "signoff" / "draw" / "report.json").is_file()

# ----------------------------------------------------------------------------
# test_rowdrv_benches.py   row-driver schematics and crosstalk benches
# ----------------------------------------------------------------------------
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from licop import busres
from licop.blocks import rowdriver

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "rail_merge.patch"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_psc", ROOT / "tools" / "make_psc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ============================================================================
# Column schematics
# ============================================================================

@pytest.mark.parametrize("variant", ["shared", "split"])
def test_committed_schematic_is_the_generated_one(variant):
    name = rowdriver.VARIANTS[variant]
    assert (ROOT / "cells" / f"{name}.spice").read_text() == rowdriver.schematic(variant)


def test_unknown_variant_fails():
    with pytest.raises(ValueError, match="no variant"):
        rowdriver.schematic("merged")


def test_shared_has_one_vss_port_and_split_three():
    assert [port for port in rowdriver.ports("shared") if port.startswith("VSS")] == ["VSS"]
    assert [port for port in rowdriver.ports("split") if port.startswith("VSS")] == [
        "VSSA", "VSSB", "VSSC"]


def test_segments_fill_the_pixel_step():
    assert rowdriver.segment_length() == pytest.approx(rowdriver.pitch() - 1.0)


# ============================================================================
# Benches
# ============================================================================

def test_committed_benches_are_the_generated_ones():
    generator = load_generator()
    assert (ROOT / "benches" / "psc_common.inc").read_text() == generator.common()
    for variant in rowdriver.VARIANTS:
        assert (ROOT / "benches" / f"psc_{variant}.sp").read_text() == generator.deck(variant)


def test_route_is_eq5_on_the_kit_met1():
    text = (ROOT / "benches" / "psc_split.sp").read_text()
    value = float(re.search(r"\.param rroute=([0-9.]+)", text).group(1))
    assert value == pytest.approx(busres.route_resistance(), abs=1e-3)
    assert value == pytest.approx(54.6, abs=0.05)


def test_scaled_row_multiplies_every_device():
    generator = load_generator()
    body = "\n".join(generator.scaled_row())
    devices = re.findall(r"^X\w+", body, re.MULTILINE)
    row = (ROOT / "cells" / "rowdrv_row.spice").read_text()
    assert len(devices) == len(re.findall(r"^X\w+", row, re.MULTILINE))
    assert body.count(f"m={generator.COPIES}") == len(devices)
    assert generator.COPIES + rowdriver.ROWS == 2000


def test_scaled_row_refuses_a_foreign_line(tmp_path, monkeypatch):
    generator = load_generator()
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells" / "rowdrv_row.spice").read_text()
    (cells / "rowdrv_row.spice").write_text(text.replace(".ends", "R1 VDD VSSA 1k\n.ends"))
    monkeypatch.setattr(generator, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="unexpected line"):
        generator.scaled_row()


def test_rails_never_share_a_name_with_a_parameter():
    for variant in rowdriver.VARIANTS:
        text = (ROOT / "benches" / f"psc_{variant}.sp").read_text()
        for line in text.splitlines():
            if line.startswith("R"):
                assert not re.search(r"\s(vdd|vboost)\s", line), line


# ============================================================================
# Fault
# ============================================================================

def test_merge_patch_says_what_catches_it():
    head = FAULT.read_text().splitlines()[:8]
    assert head[0].startswith("Deliberate test bug")
    assert any("split_holds" in line for line in head)


def test_merge_patch_moves_every_b_pin_and_segment_onto_c(tmp_path):
    subprocess.run(["git", "-C", str(ROOT), "archive", "HEAD", "cells"], check=True,
                   stdout=open(tmp_path / "cells.tar", "wb"))
    subprocess.run(["tar", "-xf", "cells.tar"], cwd=tmp_path, check=True)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    text = (tmp_path / "cells" / "rowdrv16_split.spice").read_text()
    assert not re.search(r"\bVSSB_\d+\b", text)
    assert re.search(r"^RVSSB_0\s+VSSB\s+VSSC_0\s", text, re.MULTILINE)
    assert "VSSB" in text.split(".subckt")[1].split("\n+ VDD VBOOST")[1].split()[:4]

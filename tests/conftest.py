# ----------------------------------------------------------------------------
# conftest.py   shared layout fixtures
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from licop import build, draw

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def layout():
    return draw.new_layout()


@pytest.fixture
def canvas(layout):
    return draw.Canvas(layout, "top")


@pytest.fixture(scope="session")
def extract():
    """Build a cell and return the netlist that signoff extracts from it."""
    def run(config, cell):
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not installed")
        build.build(cell, ROOT / "build" / "gds")
        subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, check=True,
                       capture_output=True, text=True, timeout=600)
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            pytest.fail(f"signoff extract wrote no {netlist}")
        return netlist
    return run

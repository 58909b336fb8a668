# ----------------------------------------------------------------------------
# test_pixel_variants.py   pixel with one device resized
# ----------------------------------------------------------------------------
import json
import re
import subprocess
from pathlib import Path

import pytest

from licop import build, draw, schematic, sweep
from licop.blocks import pixel
from licop.draw import DrawError
from licop.primitives import photodiode

CELLS = Path(__file__).resolve().parent.parent / "cells"

# each variant changes the listed device widths of cells/pixel8t.spice; with
# island = True the photodiode takes the island that the room leaves
VARIANTS = {
    "pc_narrow":      ({"XPC": 0.6}, False),
    "followers_wide": ({"XSF1": 2, "XSF2": 2}, False),
    "switches_wide":  ({"XRST": 0.6, "XTG": 0.6}, True),
    "cfd_wide":       ({"XCFD": 2.3}, True),
}
REFUSED = {
    "switches_alone": ({"XRST": 0.6, "XTG": 0.6}, "not the island that the room leaves"),
    "cfd_alone":      ({"XCFD": 2.3}, "not the island that the room leaves"),
    "sf1_wide":       ({"XSF1": 2}, "SF1 and SF2 must have the same width"),
    "sf2_wide":       ({"XSF2": 2}, "SF1 and SF2 must have the same width"),
    "sel_wide":       ({"XSEL": 1.5}, "SEL w = 1.5 um must be narrower than SF2"),
    "sel_off_grid":   ({"XSEL": 1.503}, r"^XSEL in .*pixel8t\.spice: w = 1\.503 um is off the "
                                        r"0\.005 um grid"),
}


def resized(folder, widths, island=False):
    """cells/pixel8t.spice with new widths, written to folder."""
    text = (CELLS / "pixel8t.spice").read_text()
    for device, width in widths.items():
        text, count = re.subn(rf"^({device}\s.*?\bw=)[0-9.]+", rf"\g<1>{width:g}", text,
                              flags=re.MULTILINE)
        assert count == 1, device
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pixel8t.spice").write_text(text)
    if island:
        cell = schematic.load("pixel8t", folder)
        sizes = {role: build._size(cell, name) for role, name in build.PIXEL_DEVICES.items()}
        plan = pixel.floorplan(draw.Canvas(draw.new_layout(), "plan"), sizes)
        room = plan.room
        area, perimeter = photodiode.size(round(room[2] - room[0], 6),
                                          round(room[3] - room[1], 6), plan.notch)
        text = re.sub(r"area=[0-9.]+ perim=[0-9.]+", f"area={area:g} perim={perimeter:g}", text)
        (folder / "pixel8t.spice").write_text(text)
    return folder


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_resized_pixel_is_refused(tmp_path, name):
    widths, message = REFUSED[name]
    folder = resized(tmp_path / name, widths)
    with pytest.raises(DrawError, match=message):
        build.build("pixel8t", tmp_path / "gds", cells=folder)


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Every variant built and renamed, after a throw-away signoff drc."""
    root = tmp_path_factory.mktemp("variants")
    gds = root / "build" / "gds"
    for name, (widths, island) in VARIANTS.items():
        folder = resized(root / "sources" / name, widths, island)
        layout = draw.new_layout()
        canvas = build.BUILDERS["pixel8t"](layout, "pixel8t", folder)
        build.clean(canvas)
        canvas.cell.name = name
        gds.mkdir(parents=True, exist_ok=True)
        draw.write(canvas, gds / f"{name}.gds")
    (root / "signoff").mkdir()
    (root / "signoff" / "variants.toml").write_text(sweep.config_text(VARIANTS))
    run = subprocess.run(["signoff", "run", "signoff/variants.toml", "--only", "drc"],
                         cwd=root, capture_output=True, text=True, timeout=900)
    report = root / "build" / "signoff" / "variants" / "report.json"
    assert report.is_file(), run.stdout + run.stderr
    return json.loads(report.read_text())["checks"]["drc"]


# signoff's drc is the kit's KLayout deck and Magic's full rules
@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_resized_pixel_is_drc_clean(checked, name):
    items = [item for item in checked["items"] if item["name"].split("/")[0] == name]
    assert items, f"signoff judged no {name}"
    assert all(item["status"] == "pass" for item in items), items


def lengthened(folder, length):
    text = (CELLS / "pixel8t.spice").read_text()
    text, count = re.subn(r"^(XS2\s.*?\bl=)[0-9.]+", rf"\g<1>{length:g}", text,
                          flags=re.MULTILINE)
    assert count == 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pixel8t.spice").write_text(text)
    return folder


# the range of M_S2 lengths that the primitives datasheet gives, M_S1 at 2.75 um
@pytest.mark.parametrize("length", [0.76, 2.9])
def test_s2_length_within_the_range_builds(tmp_path, length):
    build.build("pixel8t", tmp_path / "gds", cells=lengthened(tmp_path / "cells", length))


@pytest.mark.parametrize("length, message", [
    (0.755, "N1 strip of M_S1 and M_S2 does not lie over the gate"),
    (2.905, "device band is 13.405 um wide"),
])
def test_s2_length_past_the_range_is_refused(tmp_path, length, message):
    with pytest.raises(DrawError, match=message):
        build.build("pixel8t", tmp_path / "gds", cells=lengthened(tmp_path / "cells", length))

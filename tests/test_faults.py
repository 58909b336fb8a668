# ----------------------------------------------------------------------------
# test_faults.py   fault patches apply to a copy and build
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# every fault of the pixel, and the only files that it may touch
PIXEL_FAULTS = {
    "c2_half":    ["cells/pixel8t.spice"],
    "s2_low_vt":  ["cells/pixel8t.spice"],
    "guard_ring": ["licop/blocks/pixel.py"],
}

HEADER_LINES = 3


def header(path):
    return "\n".join(path.read_text().splitlines()[:HEADER_LINES])


def touched(path):
    return re.findall(r"^\+\+\+ b/(\S+)", path.read_text(), flags=re.MULTILINE)


def copy_project(target):
    """The project's sources without its build, git and cache folders."""
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")
    shutil.copytree(ROOT, target, ignore=ignore)
    return target


def apply(patch, root):
    """Apply a patch with no fuzz and no offset, after a dry run; return patch's output."""
    output = ""
    for extra in (["--dry-run"], []):
        run = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", *extra, "-i", str(patch)],
                             cwd=root, capture_output=True, text=True, timeout=60)
        output = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"offset|fuzz", output):
            raise AssertionError(f"{patch.name} does not apply cleanly:\n{output}")
    return output


def configured():
    """Patch names of every [[fault]] in the signoff configurations."""
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                found.append((config.name, fault))
    return found


# ============================================================================
# Patches
# ============================================================================

@pytest.mark.parametrize("name", sorted(PIXEL_FAULTS))
def test_patch_says_it_is_a_deliberate_bug(name):
    path = FAULTS / f"{name}.patch"
    assert path.is_file(), f"no fault patch {path}"
    assert "deliberate test bug" in header(path).lower()


@pytest.mark.parametrize("name", sorted(PIXEL_FAULTS))
def test_patch_touches_only_its_own_files(name):
    path = FAULTS / f"{name}.patch"
    assert path.is_file(), f"no fault patch {path}"
    assert touched(path) == PIXEL_FAULTS[name]


@pytest.mark.parametrize("name", sorted(PIXEL_FAULTS))
def test_patch_applies_and_the_pixel_builds(name, tmp_path):
    path = FAULTS / f"{name}.patch"
    assert path.is_file(), f"no fault patch {path}"
    root = copy_project(tmp_path / "copy")
    before = {file: (root / file).read_text() for file in PIXEL_FAULTS[name]}
    apply(path, root)
    assert all((root / file).read_text() != text for file, text in before.items())

    # python -m puts the copy first on the path, so the patched licop is built
    run = subprocess.run([sys.executable, "-m", "licop.build", "pixel8t", "--out", "build/gds"],
                         cwd=root, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (root / "build" / "gds" / "pixel8t.gds").is_file()


# a device fault keeps the drawn junctions of the schematic
@pytest.mark.parametrize("name", ["c2_half", "s2_low_vt"])
def test_device_fault_keeps_the_junctions(name, tmp_path):
    root = copy_project(tmp_path / "copy")
    apply(FAULTS / f"{name}.patch", root)
    script = ("from licop import build, junctions\n"
              "path = build.build('pixel8t', 'build/gds')\n"
              "print('\\n'.join(junctions.check('pixel8t', path)) or 'match')\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "match"


# ============================================================================
# Sweep fault
# ============================================================================

def test_strip_contact_patch_is_a_layout_fault():
    path = FAULTS / "strip_contacts.patch"
    assert "deliberate test bug" in header(path).lower()
    assert touched(path) == ["licop/primitives/mos.py"]


# the moscap of the trial, 4 um by 2.5 um, breaks li.3 again once patched
def test_strip_contact_patch_breaks_li_spacing(tmp_path):
    root = copy_project(tmp_path / "copy")
    script = ("from licop import build, draw, tech\n"
              "from licop.primitives import moscap\n"
              "canvas = moscap.moscap(draw.new_layout(), 'cap', 4.0, 2.5)\n"
              "build.clean(canvas)\n"
              "space = draw.on_grid(tech.rule('li.space'))\n"
              "print(canvas.region('li').merged().space_check(space).count())\n")
    counts = []
    for patched in (False, True):
        if patched:
            apply(FAULTS / "strip_contacts.patch", root)
        run = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True,
                             text=True, timeout=300)
        assert run.returncode == 0, run.stderr
        counts.append(int(run.stdout))
    assert counts[0] == 0
    assert counts[1] > 0


# ============================================================================
# Pump faults
# ============================================================================

# each pump fault, the files that it may touch and the check that must catch it
PUMP_FAULTS = {
    "pump_cap_short":      (["licop/blocks/pump.py"], "lvs must catch it"),
    "pump_cap_short_spec": (["licop/blocks/pump.py", "cells/pump_boost.spice"],
                            "row boost must catch it"),
}

VIA3_COUNT = ("from licop import build\n"
              "import klayout.db as db\n"
              "layout = db.Layout()\n"
              "layout.read(str(build.build('pump_boost', 'build/gds')))\n"
              "top = layout.top_cells()[0]\n"
              "print(sum(1 for _ in top.begin_shapes_rec(layout.find_layer(70, 44))))\n")


@pytest.mark.parametrize("name", sorted(PUMP_FAULTS))
def test_pump_patch_says_what_catches_it(name):
    path = FAULTS / f"{name}.patch"
    files, catch = PUMP_FAULTS[name]
    text = " ".join(path.read_text().splitlines()[:8]).lower()
    assert "deliberate test bug" in header(path).lower()
    assert catch in text
    assert touched(path) == files


def via3_count(root):
    run = subprocess.run([sys.executable, "-c", VIA3_COUNT], cwd=root, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return int(run.stdout)


@pytest.mark.parametrize("name", sorted(PUMP_FAULTS))
def test_pump_patch_adds_one_via3_to_the_built_pump(name, tmp_path):
    root = copy_project(tmp_path / "copy")
    clean = via3_count(root)
    apply(FAULTS / f"{name}.patch", root)
    assert via3_count(root) == clean + 1


def test_schematic_short_joins_the_plates_of_one_capacitor(tmp_path):
    root = copy_project(tmp_path / "copy")
    apply(FAULTS / "pump_cap_short_spec.patch", root)
    text = (root / "cells" / "pump_boost.spice").read_text()
    assert "s1_a" not in text.split(".subckt")[1]
    assert re.search(r"(?m)^XCF1A\s+bot1\s+bot1\s", text)
    assert re.search(r"(?m)^XCF1B\s+s1_b\s+bot2\s", text)


# ============================================================================
# Configuration
# ============================================================================

def test_every_pixel_fault_is_configured():
    names = {Path(fault["patch"]).stem for config, fault in configured() if config == "pixel.toml"}
    assert names == set(PIXEL_FAULTS)


@pytest.mark.parametrize("config, fault", configured(),
                         ids=[Path(fault["patch"]).stem for _, fault in configured()])
def test_configured_fault_is_complete(config, fault):
    assert (ROOT / fault["patch"]).is_file(), f"{config} names a missing {fault['patch']}"
    assert fault.get("fails"), f"{config}: {fault['patch']} names no check that must fail"
    # an absolute path would build into this tree instead of the copy
    assert not [word for word in fault.get("build", "").split() if word.startswith("/")]


# ============================================================================
# Own helpers on bad input
# ============================================================================

GOOD = """\
Deliberate test bug: one line changed.

--- a/note.txt
+++ b/note.txt
@@ -1,3 +1,3 @@
 first
-second
+changed
 third
"""


def note(root, text="first\nsecond\nthird\n"):
    (root / "note.txt").write_text(text)


def test_helper_applies_a_clean_patch(tmp_path):
    note(tmp_path)
    (tmp_path / "good.patch").write_text(GOOD)
    apply(tmp_path / "good.patch", tmp_path)
    assert (tmp_path / "note.txt").read_text() == "first\nchanged\nthird\n"


@pytest.mark.parametrize("text", [
    "first\nother\nthird\n",
    "zero\nfirst\nsecond\nthird\n",
])
def test_helper_refuses_a_patch_that_does_not_apply_cleanly(tmp_path, text):
    note(tmp_path, text)
    (tmp_path / "good.patch").write_text(GOOD)
    with pytest.raises(AssertionError, match="does not apply cleanly"):
        apply(tmp_path / "good.patch", tmp_path)
    assert (tmp_path / "note.txt").read_text() == text


def test_helper_refuses_a_garbled_patch(tmp_path):
    note(tmp_path)
    (tmp_path / "bad.patch").write_text(GOOD.replace("@@ -1,3 +1,3 @@", "@@ -1,3 +1 @@"))
    with pytest.raises(AssertionError, match="does not apply cleanly"):
        apply(tmp_path / "bad.patch", tmp_path)


def test_helper_refuses_a_missing_patch(tmp_path):
    note(tmp_path)
    with pytest.raises(AssertionError, match="does not apply cleanly"):
        apply(tmp_path / "absent.patch", tmp_path)


def test_header_without_the_words_is_found(tmp_path):
    path = tmp_path / "plain.patch"
    path.write_text(GOOD.replace("Deliberate test bug", "A change"))
    assert "deliberate test bug" not in header(path).lower()

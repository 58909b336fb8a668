# ----------------------------------------------------------------------------
# busres.py   supply strap and pad route resistance
# ----------------------------------------------------------------------------
"""Resistance of a supply strap segment and of the pad route, R = Rs L / W.

This is Eq. (4) and Eq. (5) of "Analysis of signal attenuation in global
shutter CMOS image sensor" (Section 3.2), with the sheet resistance taken
from the kit's Magic technology file instead of the document's 0.1 ohm per
square (Table I). The technology file gives it in milliohms per square on
the resist lines of its extract section, and Magic loads the first style of
that section with the first of its variants, so those lines are the ones
read here.

A strap segment is drawn as licop.primitives.strap draws it, and its
resistance is that of the marked body between the two unmarked end pads.
Lengths are in um and resistances in ohm.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from licop import draw, tech
from licop.blocks import pixel
from licop.draw import DrawError, check_min, on_grid
from licop.primitives import strap

TECH_FILE = "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC   = "sky130A/libs.tech/magic/sky130A.magicrc"

# ============================================================================
# Geometry
# ============================================================================

# study, Table I and Eq. (4)
STUDY_SHEET          = 0.1
STUDY_SEGMENT_LENGTH = 5.5
STUDY_SEGMENT_WIDTH  = 1.2

# pad route of Eq. (5), kept on met1
ROUTE_LENGTH = 1800.0
ROUTE_WIDTH  = 4.12
ROUTE_LAYER  = "met1"

# layer: Magic type, plane, least width (um) and its kit rule
LAYERS = {
    "li":   ("allli", "locali", tech.rule("li.width"),   "li.1"),
    "met1": ("allm1", "metal1", tech.rule("met1.width"), "met1.1"),
    "met2": ("allm2", "metal2", tech.rule("met2.width"), "met2.1"),
    "met3": ("allm3", "metal3", 0.30,                    "met3.1"),
    "met4": ("allm4", "metal4", 0.30,                    "met4.1"),
    "met5": ("allm5", "metal5", 1.60,                    "met5.1"),
}

MILLIOHMS = re.compile(r"^\d+(\.\d+)?$")

MAGIC_TIMEOUT = 60


class BusResError(ValueError):
    """A technology file, size or extraction that gives no trustworthy resistance."""


# ============================================================================
# Technology file
# ============================================================================

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BusResError("PDK_ROOT is not set, so the kit's Magic files cannot be found")
    return Path(root)


def tech_file():
    """The kit's Magic technology file."""
    return pdk_root() / TECH_FILE


def _lines(text):
    """Numbered lines with continuations joined, blank and comment lines dropped."""
    joined, start = "", None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not joined and (not stripped or stripped.startswith("#")):
            continue
        if start is None:
            start = number
        if stripped.endswith("\\"):
            joined += stripped[:-1] + " "
            continue
        yield start, joined + stripped
        joined, start = "", None


def _extract_section(text, fail):
    """Lines of the extract section."""
    section, found, body = None, None, []
    for number, line in _lines(text):
        if section is None:
            if len(line.split()) != 1:
                fail(f"line {number} ({line!r}) is not a section name")
            section = line
            if section == "extract":
                if found is not None:
                    fail(f"a second extract section starts on line {number}")
                found = body
        elif line == "end":
            section = None
        elif section == "extract":
            body.append((number, line))
    if section is not None:
        fail(f"the {section} section has no end")
    if found is None:
        fail("there is no extract section")
    return found


def _variants(words):
    """Variant names of a style or variants line; '*' stands for every variant."""
    names = []
    for item in " ".join(words).split(","):
        item = item.strip()
        if item.startswith("(") and item.endswith(")"):
            item = item[1:-1]
        names.append(item)
    return names


def _default_resist_lines(body, fail):
    """resist lines of the first style that apply to its first variant."""
    style, default, applies, found = None, None, True, []
    for number, line in body:
        words = line.split()
        if words[0] == "style":
            if style is not None:
                break
            if len(words) < 2 or (len(words) > 2 and (words[2] != "variants" or len(words) < 4)):
                fail(f"line {number} ({line!r}) is not a style line")
            style = words[1]
            default = _variants(words[3:])[0] if len(words) > 2 else ""
            continue
        if style is None:
            fail(f"line {number} ({line!r}) comes before the first style")
        if words[0] == "variants":
            if len(words) < 2:
                fail(f"line {number} names no variant")
            names = _variants(words[1:])
            applies = "*" in names or default in names
        elif words[0] == "resist" and applies:
            found.append((number, line, words))
    if style is None:
        fail("the extract section has no style")
    return style, found


def sheet_resistance(layer, path=None):
    """Sheet resistance of a layer in ohm per square, from the Magic technology file."""
    path = Path(path) if path is not None else tech_file()

    def fail(reason):
        raise BusResError(f"{path}: {reason} (layer {layer})")

    if layer not in LAYERS:
        fail(f"unknown layer {layer!r}; the layers are {', '.join(LAYERS)}")
    magic_type, plane = LAYERS[layer][:2]
    if not path.is_file():
        fail("the technology file is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read the technology file ({error})")

    style, lines = _default_resist_lines(_extract_section(text, fail), fail)

    # lines that name the layer's type
    matches = []
    for number, line, words in lines:
        if len(words) < 2:
            fail(f"line {number} ({line!r}) names no layer")
        types, _, found_plane = words[1].partition("/")
        if magic_type not in types.strip("()").split(","):
            continue
        if found_plane != plane:
            fail(f"line {number} ({line!r}) puts {magic_type} on {found_plane or 'no plane'}, "
                 f"not {plane}")
        if len(words) not in (3, 4) or not MILLIOHMS.match(words[2]) or (
                len(words) == 4 and not MILLIOHMS.match(words[3])):
            fail(f"line {number} ({line!r}) gives no sheet resistance in milliohms per square")
        matches.append((number, float(words[2])))

    if not matches:
        fail(f"style {style} has no resist line for {magic_type}/{plane}")
    if len(matches) > 1:
        fail(f"style {style} has {len(matches)} resist lines for {magic_type}/{plane} "
             f"(lines {', '.join(str(number) for number, _ in matches)})")
    number, milliohms = matches[0]
    if milliohms <= 0:
        fail(f"line {number} gives a sheet resistance of {milliohms:g} milliohms per square")
    return milliohms / 1000


# ============================================================================
# Eq. (4) and Eq. (5)
# ============================================================================

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BusResError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise BusResError(f"{name} = {value} must be a positive finite number")


def resistance(sheet, length, width):
    """R = Rs L / W for a sheet resistance in ohm per square."""
    _positive(sheet, "sheet resistance")
    _positive(length, "length")
    _positive(width, "width")
    return sheet * length / width


def layer_resistance(layer, length, width, path=None):
    """R = Rs L / W of a wire on a kit layer, at least that layer's minimum width."""
    sheet = sheet_resistance(layer, path)
    _positive(width, "width")
    least, rule = LAYERS[layer][2:]
    if width < least - 1e-9:
        raise BusResError(f"width = {width} um is below the {layer} minimum of {least} um ({rule})")
    return resistance(sheet, length, width)


def route_resistance(path=None):
    """R_gnd of Eq. (5): the pad route on the kit's metal."""
    return layer_resistance(ROUTE_LAYER, ROUTE_LENGTH, ROUTE_WIDTH, path)


def check_segment(length, width):
    """Fail on a strap segment that licop.primitives.strap would refuse."""
    try:
        on_grid(length, "length")
        on_grid(width, "width")
        check_min(width, tech.rule("met1.width"), "width", "met1 minimum width")
    except DrawError as error:
        raise BusResError(str(error)) from None
    if length < width or length < 4 * strap.PAD:
        raise BusResError(f"length = {length} um is too short for a segment of width {width} um")


def segment_resistance(length, width, path=None):
    """R_par of Eq. (4) for a strap segment of drawn length, over its marked body."""
    check_segment(length, width)
    return layer_resistance("met1", length - 2 * strap.PAD, width, path)


# ============================================================================
# Extraction with Magic
# ============================================================================

# extresist skips the second name of every equiv line of the .ext file,
# because Magic 8.3.629 crashes on it (two shorted ports, the second kept with
# no location). The net is still extracted under its first name.
MAGIC_SCRIPT = """\
gds read {{{gds}}}
load {cell}
select top cell
extract all
set ext [open {cell}.ext]
foreach line [split [read $ext] "\\n"] {{
    if {{[lindex $line 0] eq "equiv"}} {{extresist ignore [lindex $line 2]}}
}}
close $ext
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice extresist on
ext2spice
quit -noprompt
"""


def draw_segment(path, length, width, cell="bus_segment", nets=("A", "B")):
    """Write a GDS of one strap segment's met1 and end pins, without the resistor marker."""
    check_segment(length, width)
    canvas = draw.Canvas(draw.new_layout(), cell)
    canvas.box("met1", 0, 0, length, width)
    canvas.pin("met1", nets[0], 0, 0, strap.PAD, width)
    canvas.pin("met1", nets[1], length - strap.PAD, 0, length, width)
    draw.write(canvas, path)
    return path


def network_resistance(text, cell, first, second):
    """Resistance between two nets of a subcircuit that holds resistors only."""
    lines = text.splitlines()
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise BusResError(f"the netlist holds {len(starts)} subcircuits named {cell}")

    # resistors
    resistors, closed = [], False
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            closed = True
            break
        if words[0][0] not in "Rr" or len(words) != 4:
            raise BusResError(f"unparsed line in the netlist of {cell}: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise BusResError(f"resistor {words[0]} of {cell} has the value {words[3]!r}")
        resistors.append((words[1].lower(), words[2].lower(), value))
    if not closed:
        raise BusResError(f"the subcircuit {cell} has no .ends")
    if not resistors:
        raise BusResError(f"the subcircuit {cell} holds no resistor")

    # nets joined to the first
    names = f"{first} and {second}"
    first, second = first.lower(), second.lower()
    if first == second:
        raise BusResError(f"{names} are one net, so there is nothing to measure")
    joined, queue = {first}, [first]
    while queue:
        net = queue.pop()
        for a, b, _ in resistors:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in joined:
                    joined.add(there)
                    queue.append(there)
    if second not in joined:
        raise BusResError(f"no resistor path joins {names} in {cell}")

    # 1 A into the first net, the second grounded
    nodes = sorted(joined - {second})
    index = {net: number for number, net in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if a not in joined:
            continue
        for here, there in ((a, b), (b, a)):
            if here == second:
                continue
            conductance[index[here], index[here]] += 1 / value
            if there != second:
                conductance[index[here], index[there]] -= 1 / value
    current = np.zeros(len(nodes))
    current[index[first]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[first]])


def magic_resistance(gds, cell, first, second, folder=None, timeout=MAGIC_TIMEOUT):
    """Resistance between two ports of a GDS cell, from Magic's extresist.

    The folder is made if needed and holds the script, the log and Magic's
    output. Without a folder, a fresh one is made under the system's
    temporary directory.
    """
    executable = shutil.which("magic")
    if executable is None:
        raise BusResError("magic not found, so the segment cannot be extracted")
    magicrc = pdk_root() / MAGICRC
    if not magicrc.is_file():
        raise BusResError(f"the kit's magicrc {magicrc} is missing")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise BusResError(f"the layout {gds} is missing")

    folder = Path(folder) if folder is not None else Path(tempfile.mkdtemp(prefix="licop-busres-"))
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell))
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    try:
        result = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", str(magicrc),
                                 script.name],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BusResError(f"magic ran past {timeout} s in {folder}") from None
    (folder / "magic.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BusResError(f"magic exited with {result.returncode} in {folder}:\n{tail}")
    if not netlist.is_file():
        raise BusResError(f"magic wrote no netlist {netlist}")
    return network_resistance(netlist.read_text(), cell, first, second)


# ============================================================================
# Command line
# ============================================================================

def pixel_pitch():
    """Row pitch of the column, the pixel's abutment step."""
    return pixel.step(min(pixel.box_limit()))


def table(length, width, path=None, magic=False, folder=None):
    """Rows of (figure, basis, sheet, length, width, R); the Magic row has no sheet."""
    sheet = sheet_resistance("met1", path)
    marked = length - 2 * strap.PAD
    rows = [
        ("strap segment", "study", STUDY_SHEET, STUDY_SEGMENT_LENGTH, STUDY_SEGMENT_WIDTH,
         resistance(STUDY_SHEET, STUDY_SEGMENT_LENGTH, STUDY_SEGMENT_WIDTH)),
        ("pad route", "study", STUDY_SHEET, ROUTE_LENGTH, ROUTE_WIDTH,
         resistance(STUDY_SHEET, ROUTE_LENGTH, ROUTE_WIDTH)),
        ("strap segment", "kit", sheet, marked, width, segment_resistance(length, width, path)),
        ("pad route", "kit", sheet_resistance(ROUTE_LAYER, path), ROUTE_LENGTH, ROUTE_WIDTH,
         route_resistance(path)),
    ]
    if magic:
        folder = Path(folder) if folder is not None else Path(tempfile.mkdtemp(prefix="licop-busres-"))
        folder.mkdir(parents=True, exist_ok=True)
        gds = draw_segment(folder / "bus_segment.gds", length, width)
        rows.append(("strap segment", "magic", None, length, width,
                     magic_resistance(gds, "bus_segment", "A", "B", folder)))
    return rows


def format_table(rows):
    def number(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"

    lines = [f"{'figure':<15} {'basis':<6} {'sheet ohm/sq':>12} {'length um':>10} "
             f"{'width um':>9} {'R ohm':>9}"]
    for figure, basis, sheet, length, width, ohms in rows:
        lines.append(f"{figure:<15} {basis:<6} {number(sheet, 3):>12} {number(length, 3):>10} "
                     f"{number(width, 3):>9} {number(ohms, 3):>9}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m licop.busres",
        description="Strap segment and pad route resistance, study and kit.")
    parser.add_argument("--width", type=float, required=True, help="strap width in um")
    parser.add_argument("--length", type=float,
                        help="drawn segment length in um, end pads included (default: pixel pitch)")
    parser.add_argument("--tech", type=Path, help="Magic technology file (default: the kit's)")
    parser.add_argument("--magic", action="store_true",
                        help="also extract the drawn segment with Magic's extresist")
    parser.add_argument("--out", type=Path, help="folder for the Magic run")
    args = parser.parse_args(argv)

    try:
        length = args.length if args.length is not None else pixel_pitch()
        rows = table(length, args.width, args.tech, args.magic, args.out)
        path = args.tech or tech_file()
    except (BusResError, DrawError) as error:
        print(f"busres: {error}", file=sys.stderr)
        return 1

    print(f"met1 sheet resistance {rows[2][2] * 1000:g} milliohms per square from {path}")
    print(f"strap segment drawn {length:g} um by {args.width:g} um, "
          f"marked body {length - 2 * strap.PAD:g} um")
    print()
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

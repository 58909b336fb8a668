#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# size_draw.py   random primitive sizes scored by DRC and LVS
# ----------------------------------------------------------------------------
"""Random legal sizes of the primitive kinds, drawn as sweep cells and run
through signoff's drc and lvs. The count of failing sizes is a score and
gates nothing.
"""

import argparse
import json
import math
import random
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import build, draw, netlist, sweep, tech  # noqa: E402
from licop.draw import DrawError  # noqa: E402
from licop.primitives import kinds, strap  # noqa: E402

PREFIX  = "size_draw_"
TIMEOUT = 3600     # s, one signoff run

# ============================================================================
# Size ranges
# ============================================================================

MOS_MAX      = 6.0             # um, W and L
FINGER_NF    = (2, 4, 6, 8)
DIODE_MAX    = 8.0             # um, island width and height
STRAP_WIDTH  = 6.0             # um
STRAP_LENGTH = 20.0            # um
PAIR_MODELS  = ("nfet", "native")


class CannotRun(RuntimeError):
    """A score that cannot be trusted, so the run stops."""


def mos_range(model):
    limits = tech.device(kinds.MODELS[model])
    return (limits["min_w"], MOS_MAX), (limits["min_l"], MOS_MAX)


def diode_range():
    # the same sums as the contact check of photodiode.draw
    contact = tech.rule("licon.size") + 2 * tech.rule("licon.diff_enclosure_end")
    least = tech.rule("diode.width")
    width = round(max(least, contact), 6)
    height = round(max(least, contact + tech.rule("li.licon_enclosure_end")), 6)
    return (width, DIODE_MAX), (height, DIODE_MAX)


def strap_range(width=None):
    """Width range, or the length range of a segment that wide."""
    if width is None:
        return tech.rule("met1.width"), STRAP_WIDTH
    return round(max(4 * strap.PAD, width), 6), STRAP_LENGTH


def grid_value(rng, low, high):
    first = math.ceil(round(low / tech.GRID, 6))
    last = math.floor(round(high / tech.GRID, 6))
    return round(rng.randint(first, last) * tech.GRID, 6)


def mos_size(rng, model):
    width, length = mos_range(model)
    return grid_value(rng, *width), grid_value(rng, *length)


def random_size(rng, kind_name):
    """One legal size of a kind, as kinds.size_of gives it."""
    if kind_name in ("series_pair", "sf_stack"):
        if kind_name == "series_pair":
            models = (rng.choice(PAIR_MODELS), rng.choice(PAIR_MODELS))
        else:
            models = ("nfet", "nfet")
        (w, l), (w2, l2) = (mos_size(rng, model) for model in models)
        size = {"w": w, "l": l, "w2": w2, "l2": l2}
        if kind_name == "series_pair":
            size["model"], size["model2"] = models
    elif kind_name == "photodiode":
        width, height = diode_range()
        size = {"w": grid_value(rng, *width), "l": grid_value(rng, *height)}
    elif kind_name == "strap":
        width = grid_value(rng, *strap_range())
        size = {"w": width, "l": grid_value(rng, *strap_range(width))}
    else:
        w, l = mos_size(rng, "pfet" if kind_name == "fingers_p" else "nfet")
        size = {"w": w, "l": l}
        if kind_name.startswith("fingers"):
            size["nf"] = rng.choice(FINGER_NF)
    return kinds.size_of(kind_name, size)


# ============================================================================
# Drawn sizes
# ============================================================================

@dataclass
class Sample:
    kind: str
    size: dict
    refused: str = None
    reasons: list = field(default_factory=list)
    unsure: set = field(default_factory=set)

    @property
    def label(self):
        return kinds.label(self.kind, self.size)


@dataclass
class Cell:
    name: str
    members: list
    boxes: list
    lvs: str = None


def draw_sizes(seed, count, kind_names=None):
    """count sizes, the kinds taken in turn; the seed alone fixes them."""
    kind_names = list(kind_names or kinds.KINDS)
    rng = random.Random(seed)
    return [Sample(kind_names[index % len(kind_names)],
                   random_size(rng, kind_names[index % len(kind_names)]))
            for index in range(count)]


def probe(sample):
    """Draw a size on its own, so a refusal names the size and not its cell."""
    layout = draw.new_layout()
    try:
        canvas = kinds.draw(layout, "probe", sample.kind, sample.size)
        build.clean(canvas)
        netlist.subckt("probe", canvas)
    except DrawError as error:
        sample.refused = str(error)
    except netlist.NetlistError as error:
        sample.reasons.append(f"netlist: {error}")


def write_cell(folder, name, kind_name, members):
    """GDS and schematic of one sweep cell, with the box of every variant."""
    layout = draw.new_layout()
    canvas = sweep.sweep_cell(layout, kind_name, [member.size for member in members], name)
    placed = {instance.cell.name: instance.bbox() for instance in canvas.cell.each_inst()}
    boxes = []
    for index in range(1, len(members) + 1):
        box = placed[f"{name}_{index}"]
        boxes.append(tuple(round(value * draw.DBU, 6)
                           for value in (box.left, box.bottom, box.right, box.top)))
    gds = Path(folder) / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    draw.write(canvas, gds / f"{name}.gds")
    netlist.write(name, canvas, Path(folder) / "cells" / f"{name}.spice")
    return Cell(name, members, boxes)


# ============================================================================
# Sign-off
# ============================================================================



def read_report(path, names):
    """The drc and lvs items of a report.json, as {check: [item]}."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} was not written")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise CannotRun(f"{path} is not a signoff report: {error}") from None
    found = {}
    for check in ("drc", "lvs"):
        items = (checks.get(check) or {}).get("items")
        if not items:
            raise CannotRun(f"{path} has no {check} check with items")
        for name in names:
            if not any(item["name"].split("/")[0] == name for item in items):
                raise CannotRun(f"{path}: {check} judged no {name}")
        found[check] = items
    return found


def sign_off(folder, config, cells):
    if shutil.which("signoff") is None:
        raise CannotRun("signoff is not on PATH")
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / f"{config}.toml").write_text(
        sweep.config_text(cell.name for cell in cells))

    # a report left by an earlier run must never be read as this one's
    report = folder / "build" / "signoff" / config / "report.json"
    report.unlink(missing_ok=True)
    try:
        run = subprocess.run(["signoff", "run", f"signoff/{config}.toml", "--only", "drc,lvs"],
                             cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CannotRun(f"signoff ran past {TIMEOUT} s") from None
    (folder / f"{config}.log").write_text(run.stdout + run.stderr)
    try:
        return read_report(report, [cell.name for cell in cells])
    except CannotRun as error:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise CannotRun(f"{error}\n{tail}") from None


# ============================================================================
# Judging
# ============================================================================

# signoff prints six significant digits of a marker's centre
SLACK = 0.05

# a failed drc item, as signoff words it
MARKERS = re.compile(r"(?P<tool>[^:]+): (?P<count>\d+) of '(?P<text>.*)' at "
                     r"(?P<places>.*?)(?: and (?P<more>\d+) more)?", re.S)
PLACE = re.compile(r"\((-?[0-9.]+(?:e[+-]?[0-9]+)?), (-?[0-9.]+(?:e[+-]?[0-9]+)?)\)")


def markers(text):
    """Listed marker centres of a drc item, and the count left unlisted."""
    match = MARKERS.fullmatch(text)
    points = PLACE.findall(match["places"]) if match else []
    if not points or ", ".join(f"({x}, {y})" for x, y in points) != match["places"]:
        raise CannotRun(f"unparsed drc location in {text!r}")
    more = int(match["more"] or 0)
    if len(points) + more != int(match["count"]):
        raise CannotRun(f"the marker count disagrees with the places in {text!r}")
    return [(float(x), float(y)) for x, y in points], more


def variant_at(point, boxes):
    x, y = point
    for index, (x1, y1, x2, y2) in enumerate(boxes):
        if x1 - SLACK <= x <= x2 + SLACK and y1 - SLACK <= y <= y2 + SLACK:
            return index
    return None


def findings(cell, report):
    """Failures of one cell, as ({variant: [(check, reason)]}, {variant: {check}}).

    The second holds the variants whose verdict a whole-cell failure or an
    unlisted marker leaves open.
    """
    found = {index: [] for index in range(len(cell.members))}
    unsure = {index: set() for index in range(len(cell.members))}
    alone = len(cell.members) == 1
    for check in ("drc", "lvs"):
        for item in report[check]:
            name, _, rule = item["name"].partition("/")
            if name != cell.name or item["status"] == "pass":
                continue
            if item["status"] != "fail":
                raise CannotRun(f"{check} of {name} could not run: {item['text']}")
            if check == "lvs":
                cell.lvs = item["text"]
                for index in found:
                    if alone:
                        found[index].append(("lvs", f"lvs: {item['text']}"))
                    else:
                        unsure[index].add("lvs")
                continue
            if not rule:
                raise CannotRun(f"drc of {name} failed without a rule: {item['text']}")
            points, more = markers(item["text"])
            hit = set()
            for point in points:
                index = variant_at(point, cell.boxes)
                if index is None:
                    raise CannotRun(f"{name}: a {rule} marker at {point} lies outside "
                                    "every variant")
                hit.add(index)
            for index in hit:
                found[index].append(("drc", rule))
            if more and not alone:
                for index in set(found) - hit:
                    unsure[index].add("drc")
    return found, unsure


# ============================================================================
# Run
# ============================================================================

def first_round(folder, samples):
    cells = []
    for kind_name in dict.fromkeys(sample.kind for sample in samples):
        members = [sample for sample in samples
                   if sample.kind == kind_name and sample.refused is None and not sample.reasons]
        if members:
            cells.append(write_cell(folder, f"{PREFIX}{kind_name}", kind_name, members))
    if not cells:
        return []
    report = sign_off(folder, "draw", cells)
    for cell in cells:
        found, unsure = findings(cell, report)
        for index, member in enumerate(cell.members):
            member.reasons += [reason for _, reason in found[index]]
            member.unsure = unsure[index]
    return cells


def second_round(folder, cells):
    """Sign off each size that the first round left open in a cell of its own."""
    alone = []
    for cell in cells:
        for index, member in enumerate(cell.members, start=1):
            if member.unsure:
                alone.append(write_cell(folder, f"{cell.name}_alone{index}", member.kind,
                                        [member]))
    if not alone:
        return
    report = sign_off(folder, "alone", alone)
    for cell in alone:
        member = cell.members[0]
        found, _ = findings(cell, report)
        member.reasons += [reason for check, reason in found[0] if check in member.unsure]

    # an LVS failure that no size shows on its own stays with the whole cell
    for cell in cells:
        if cell.lvs and not any(reason.startswith("lvs") for member in cell.members
                                for reason in member.reasons):
            for member in cell.members:
                member.reasons.append(f"lvs of the sweep cell only: {cell.lvs}")


def table(samples):
    rows = []
    for sample in samples:
        reasons = [f"refused: {sample.refused}"] if sample.refused else sample.reasons
        rows += [(sample.kind, sample.label, reason) for reason in dict.fromkeys(reasons)]
    if not rows:
        return []
    widths = [max(len(row[column]) for row in rows + [("kind", "size")]) for column in (0, 1)]
    return [f"{kind:<{widths[0]}}  {label:<{widths[1]}}  {reason}"
            for kind, label, reason in [("kind", "size", "rule or error")] + rows]


def score(samples):
    refused = sum(1 for sample in samples if sample.refused)
    failing = sum(1 for sample in samples if sample.reasons and not sample.refused)
    clean = len(samples) - refused - failing
    return f"clean {clean}, failing {failing}, refused {refused} of {len(samples)} sizes"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Score random primitive sizes by DRC and LVS.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "size_draw"))
    parser.add_argument("--kinds", help="comma-separated kinds (default: every kind)")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be at least 1")
    kind_names = None
    if args.kinds:
        kind_names = list(dict.fromkeys(name.strip() for name in args.kinds.split(",")))
        for name in kind_names:
            if name not in kinds.KINDS:
                parser.error(f"no primitive kind {name!r}; licop draws "
                             f"{', '.join(kinds.KINDS)}")

    started = time.monotonic()
    samples = draw_sizes(args.seed, args.count, kind_names)
    for sample in samples:
        probe(sample)
    try:
        cells = first_round(args.out, samples)
        second_round(args.out, cells)
    except (CannotRun, DrawError, netlist.NetlistError) as error:
        print(f"size_draw: cannot run: {error}", file=sys.stderr)
        return 2
    print(f"size_draw: {len(samples)} sizes in {time.monotonic() - started:.0f} s",
          file=sys.stderr)

    for line in table(samples):
        print(line)
    print(score(samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())

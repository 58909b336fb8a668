# ----------------------------------------------------------------------------
# rowdriver.py   16-row row-driver column, shared or split rails
# ----------------------------------------------------------------------------
"""The row-driver column: one row of drivers (cells/rowdrv_row.spice) at
every pixel row, fed by supply rails that run along the column as chains of
met1 strap segments, one segment per row.

The split variant gives the TG drivers (group A), the S2 drivers (group B)
and the other four (group C) VSS chains of their own. The shared variant
bridges the three chains at every row node and has one VSS port.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from licop import tech
from licop.blocks import pixel, strip
from licop.draw import Canvas, DrawError, snap_up
from licop.primitives import guard_ring, mos, strap
from licop.schematic import SchematicError, load

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ROOT / "cells"

ROWS = 16
LINES = ("RST", "TG", "PC", "S1", "S2", "SEL")
GROUPS = ("VSSA", "VSSB", "VSSC")

# rail, met1 strap width in um
RAILS = {
    "VDD":    2.0,
    "VBOOST": 2.0,
    "VPC":    2.0,
    "VRSTL":  2.0,
    "VSSA":   4.0,
    "VSSB":   4.0,
    "VSSC":   4.0,
}

# VSS chains joined at every row node
BRIDGED = {
    "shared": (("VSSA", "VSSB"), ("VSSB", "VSSC")),
    "split":  (),
}

VARIANTS = {"shared": "rowdrv16_shared", "split": "rowdrv16_split"}


def pitch():
    """Row pitch, the pixel's abutment step."""
    return pixel.step(min(pixel.box_limit()))


def segment_length():
    """Marked length of one strap segment, between the pads of two row nodes."""
    return round(pitch() - 2 * strap.PAD, 6)


# ============================================================================
# Nets
# ============================================================================

def merged(variant):
    """Rail of each VSS group once the variant's bridges are applied."""
    owner = {group: group for group in GROUPS}
    for first, second in BRIDGED[variant]:
        keep, drop = owner[first], owner[second]
        for group in GROUPS:
            if owner[group] == drop:
                owner[group] = keep
    return owner


def port_name(variant, rail):
    """Port of a rail; the shared variant's one VSS port is plain VSS."""
    owner = merged(variant)
    if rail in owner and len(set(owner.values())) == 1:
        return "VSS"
    return rail


def ports(variant):
    """Port list of a column, in the schematic's order."""
    inputs = [f"{line}IN_{row}" for row in range(ROWS) for line in LINES]
    outputs = [f"{line}_{row}" for row in range(ROWS) for line in LINES]
    rails = []
    for rail in RAILS:
        name = port_name(variant, merged(variant).get(rail, rail))
        if name not in rails:
            rails.append(name)
    return inputs + outputs + rails + ["VSUB"]


def node(variant, rail, row):
    """Chain node of a rail at the top pad of a row's segment; row -1 is the port."""
    base = port_name(variant, merged(variant).get(rail, rail))
    return base if row < 0 else f"{base}_{row}"


# ============================================================================
# Schematic
# ============================================================================

def schematic(variant):
    """Text of cells/rowdrv16_VARIANT.spice."""
    if variant not in VARIANTS:
        raise ValueError(f"no variant {variant!r}; the column is {' or '.join(VARIANTS)}")
    name = VARIANTS[variant]
    length = segment_length()
    names = ports(variant)
    lines = [
        "* " + "-" * 76,
        f"* {name}.spice   16-row row-driver column, {variant} VSS rails",
        "* " + "-" * 76,
        f"* Written by python -m licop.blocks.rowdriver --schematic from the rail",
        "* table of licop/blocks/rowdriver.py; the drivers are cells/rowdrv_row.spice.",
        f".subckt {name}",
    ]
    for start in range(0, len(names), 12):
        lines.append("+ " + " ".join(names[start:start + 12]))

    lines += ["", "* " + "=" * 76, "* Rows", "* " + "=" * 76]
    for row in range(ROWS):
        pins = [f"{line}IN_{row}" for line in LINES] + [f"{line}_{row}" for line in LINES]
        pins += [node(variant, rail, row) for rail in RAILS] + ["VSUB"]
        lines.append(f"XROW{row} " + " ".join(pins[:12]))
        lines.append("+ " + " ".join(pins[12:]) + " rowdrv_row")

    lines += ["", "* " + "=" * 76,
              f"* Rail straps, {length:g} um segments between row nodes",
              "* " + "=" * 76]
    for rail, width in RAILS.items():
        for row in range(ROWS):
            lines.append(f"R{rail}_{row:<2} {node(variant, rail, row - 1):<9} "
                         f"{node(variant, rail, row):<9} "
                         f"{strap.DEVICE} w={width:g} l={length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_schematics(folder=CELLS):
    for variant, name in VARIANTS.items():
        (Path(folder) / f"{name}.spice").write_text(schematic(variant))


# ============================================================================
# Layout
# ============================================================================
# Every device has an x slot of its own, so each terminal rises as a straight
# met1 line through the whole row to the met2 track of its net. A rail is
# reached only inside its top pad, because the rest of it is strap body.

ROW = "rowdrv_row"

# bundle order from the devices outwards; the VSS chains stay side by side
BUNDLE = ("VSSC", "VSSB", "VSSA", "VDD", "VBOOST", "VPC", "VRSTL")

TRACK_WIDTH  = 0.30     # signal track on met2
TRACK_PITCH  = 0.50     # keeps the via pads of neighbouring tracks m1.2 apart
RAIL_TRACK   = 1.00     # rail track on met2
RAIL_PITCH   = 1.20
RISER_WIDTH  = 2.90     # under the 3 um at which met2.3b asks 0.28 um spacing
EDGE_SPACE   = 0.07     # half of m1.2 and m2.2 at the row's top and bottom
SLOT_GAP     = 0.30     # hvdifftap.15a between neighbouring slots
TAP_GAP      = 0.40     # n tap to a PMOS slot, so nsdm and psdm never meet
TAP_HEIGHT   = 0.75     # two licons with licon.7 at the ends
TAP_REACH    = 10.0     # PMOS diffusion to its well tap, inside LU.3's 15 um
AREA_MARGIN  = 1.0      # ring to the first slot, last slot to the bundle
BRIDGE_INSET = 0.10     # bridge ends short of the resistor markers
WELL_SPACE   = 2.0      # nwell.8 between HV n-wells


@dataclass
class Chain:
    """One rail's strap segments; nodes[0] is the bottom pad, nodes[r + 1] row r's."""
    rail: str
    width: float
    length: float
    nodes: list


@dataclass
class ColumnPlan:
    name: str
    ports: list
    rows: list      # each row's {rowdrv_row port: column net}
    chains: dict    # rail: Chain

    @property
    def pitch(self):
        lengths = {chain.length for chain in self.chains.values()}
        return round(lengths.pop() + 2 * strap.PAD, 6)

    def widths(self):
        return {rail: chain.width for rail, chain in self.chains.items()}


# ============================================================================
# Schematics
# ============================================================================

def _single(device, source):
    for key in ("nf", "mult", "m"):
        if device.params.get(key, 1) != 1:
            raise SchematicError(f"{device.name} in {source}: {key}={device.params[key]:g}; "
                                 "each device line is drawn as one finger")
    if len(device.nodes) != 4:
        raise SchematicError(f"{device.name} in {source}: a MOS device needs four nodes "
                             f"(drain gate source body), got {len(device.nodes)}")
    try:
        mos.check_size(device.model, device.size("w"), device.size("l"))
    except (DrawError, ValueError) as error:
        raise SchematicError(f"{device.name} in {source}: {error}") from None
    return device


def row_devices(folder=None):
    """Ports and MOS devices of the row schematic, in its order."""
    cell = load(ROW, folder)
    devices = [_single(device, cell.source) for device in cell.devices]
    if not devices:
        raise SchematicError(f"{cell.source} holds no devices")
    rails = [port for port in cell.ports if port in BUNDLE]
    if sorted(rails) != sorted(BUNDLE) or "VSUB" not in cell.ports:
        raise SchematicError(f"{cell.source}: the row needs the rail ports "
                             f"{' '.join(BUNDLE)} and VSUB, it has {' '.join(cell.ports)}")
    for device in devices:
        kind = tech.device(device.model)["type"]
        body = device.nodes[3]
        if kind == "n" and body != "VSUB":
            raise SchematicError(f"{device.name} in {cell.source}: an NMOS body must be VSUB, "
                                 f"the only net that taps the substrate (got {body})")
        if kind == "p" and body not in BUNDLE:
            raise SchematicError(f"{device.name} in {cell.source}: a PMOS body must be a rail, "
                                 f"because its n-well is tapped onto one (got {body})")
    return cell.ports, devices


def _chain(rail, segments, source):
    rows = len(segments)
    nodes, widths, lengths = [], set(), set()
    for row in range(rows):
        resistor = segments.get(row)
        if resistor is None:
            raise SchematicError(f"{source}: the {rail} chain has no segment R{rail}_{row}")
        if len(resistor.nodes) != 2:
            raise SchematicError(f"{source}: {resistor.name} needs two nodes")
        first, second = resistor.nodes
        if row == 0:
            nodes.append(first)
        elif first != nodes[-1]:
            raise SchematicError(f"{source}: {resistor.name} starts on {first}, but the "
                                 f"segment below it ends on {nodes[-1]}")
        nodes.append(second)
        widths.add(resistor.size("w"))
        lengths.add(resistor.size("l"))
    if len(widths) != 1 or len(lengths) != 1:
        raise SchematicError(f"{source}: the {rail} segments differ in w or l")
    return Chain(rail, widths.pop(), lengths.pop(), nodes)


def read_column(name, folder=None):
    """Rows, rail chains and ports of a column schematic, checked against each other."""
    cell = load(name, folder)
    row_ports, _ = row_devices(folder)
    rows, segments = {}, {rail: {} for rail in BUNDLE}
    for element in cell.devices:
        if element.model == ROW:
            match = re.fullmatch(r"XROW(\d+)", element.name, re.IGNORECASE)
            if not match:
                raise SchematicError(f"{cell.source}: row instance {element.name} is not "
                                     "named XROW<row>")
            if len(element.nodes) != len(row_ports):
                raise SchematicError(f"{cell.source}: {element.name} has {len(element.nodes)} "
                                     f"pins, {ROW} has {len(row_ports)} ports")
            rows[int(match.group(1))] = dict(zip(row_ports, element.nodes))
        elif element.model == strap.DEVICE:
            match = re.fullmatch(r"R([A-Z0-9]+)_(\d+)", element.name, re.IGNORECASE)
            if not match or match.group(1).upper() not in BUNDLE:
                raise SchematicError(f"{cell.source}: strap {element.name} is not named "
                                     "R<rail>_<row> for a rail of the row")
            segments[match.group(1).upper()][int(match.group(2))] = element
        else:
            raise SchematicError(f"{cell.source}: {element.name} ({element.model}) is neither "
                                 f"a {ROW} nor a {strap.DEVICE} segment")
    if not rows or sorted(rows) != list(range(len(rows))):
        raise SchematicError(f"{cell.source}: the rows must be XROW0 to XROW<n-1>, found "
                             f"{', '.join(f'XROW{row}' for row in sorted(rows)) or 'none'}")
    chains = {}
    for rail in BUNDLE:
        if sorted(segments[rail]) != list(range(len(rows))):
            raise SchematicError(f"{cell.source}: the {rail} chain needs one segment per row "
                                 f"({len(rows)}), it has {len(segments[rail])}")
        chains[rail] = _chain(rail, segments[rail], cell.source)
        for row, pins in rows.items():
            if pins[rail] != chains[rail].nodes[row + 1]:
                raise SchematicError(f"{cell.source}: XROW{row} takes {rail} from "
                                     f"{pins[rail]}, but the chain's node at that row is "
                                     f"{chains[rail].nodes[row + 1]}")
    lengths = {chain.length for chain in chains.values()}
    if len(lengths) != 1:
        raise SchematicError(f"{cell.source}: the rails' segments differ in length")
    step = round(lengths.pop() + 2 * strap.PAD, 6)
    if abs(step - pitch()) > 1e-6:
        raise SchematicError(f"{cell.source}: segments of l = {step - 2 * strap.PAD:g} um give "
                             f"a row step of {step:g} um, the pixel's step is {pitch():g} um")
    return ColumnPlan(cell.name, cell.ports, [rows[row] for row in sorted(rows)], chains)


def bridges(plan):
    """Neighbouring chains joined at each node, as (inner rail, outer rail, node)."""
    found = []
    count = len(plan.rows) + 1
    for index in range(count):
        names = [plan.chains[rail].nodes[index] for rail in BUNDLE]
        for first in range(len(BUNDLE)):
            for second in range(first + 1, len(BUNDLE)):
                if names[first] != names[second]:
                    continue
                if any(names[between] != names[first] for between in range(first + 1, second)):
                    raise DrawError(f"{plan.name}: {BUNDLE[first]} and {BUNDLE[second]} share "
                                    f"{names[first]}, but {BUNDLE[first + 1]} lies between "
                                    "them in the bundle and no bridge can cross it")
                if second == first + 1:
                    found.append((BUNDLE[first], BUNDLE[second], index))
    return found


def rail_widths(folder=None):
    """Strap widths for the lone row, which both column schematics must agree on."""
    widths = {name: read_column(name, folder).widths() for name in VARIANTS.values()}
    first, second = widths.values()
    if first != second:
        raise SchematicError(f"the column schematics give different strap widths: "
                             f"{' and '.join(f'{name} {value}' for name, value in widths.items())}")
    return first


# ============================================================================
# Row floorplan
# ============================================================================

@dataclass
class Slot:
    x: float
    length: float
    device: object = None      # schematic device, or None for a well tap
    well: str = None           # well rail of a PMOS or a tap
    lines: list = field(default_factory=list)   # (net, x, low, high) of each terminal


def _length(device):
    return round(2 * mos.SD + device.size("l"), 6)


def _slots(devices, start):
    """x slots in schematic order, with an n tap ahead of each well's devices and
    again wherever a PMOS would stand more than TAP_REACH from the last tap."""
    slots, taps = [], {}
    x = start
    for device in devices:
        kind = tech.device(device.model)["type"]
        length = _length(device)
        if kind == "p":
            well = device.nodes[3]
            if well not in taps or x + length - taps[well] > TAP_REACH:
                if slots:
                    x = round(x - SLOT_GAP + TAP_GAP, 6)
                slots.append(Slot(x, strip.TAP_LENGTH, None, well))
                taps[well] = x
                x = round(x + strip.TAP_LENGTH + TAP_GAP, 6)
        slots.append(Slot(x, length, device, device.nodes[3] if kind == "p" else None))
        x = round(x + length + SLOT_GAP, 6)
    return slots


def _bands(devices, pitch):
    """Lower diffusion edge of the NMOS band and of each well band, bottom up."""
    ring = guard_ring.WIDTH / 2
    nmos = [device for device in devices if tech.device(device.model)["type"] == "n"]
    wells = []
    for device in devices:
        if tech.device(device.model)["type"] == "p" and device.nodes[3] not in wells:
            wells.append(device.nodes[3])
    bottom = snap_up(ring + tech.rule("ring.diff_space"))
    bands = {None: bottom}
    top = bottom + max((device.size("w") for device in nmos), default=0.0)
    enclosure = tech.rule("nwell.pdiff_enclosure")
    space = tech.rule("nwell.ndiff_space")
    for well in wells:
        bands[well] = snap_up(top + space + enclosure)
        height = max([device.size("w") for device in devices if device.nodes[3] == well]
                     + [TAP_HEIGHT])
        top = bands[well] + height + enclosure
        space = WELL_SPACE
    ceiling = pitch - ring - tech.rule("nwell.ptap_space")
    if top > ceiling + 1e-9:
        raise DrawError(f"the row's bands reach {top:.3f} um, the row has room up to "
                        f"{ceiling:.3f} um")
    return bands


# ============================================================================
# Row cell
# ============================================================================

def draw_row(layout, name, ports, devices, widths, pitch_um):
    """One row of drivers with plain met1 rails; the canvas keeps .rails (x spans)
    and .pitch for the column."""
    canvas = Canvas(layout, name)
    inputs = [port for port in ports if port.endswith("IN")]
    outputs = [port for port in ports if port in LINES]
    ring_half = guard_ring.WIDTH / 2
    start = round(ring_half + AREA_MARGIN, 6)

    # devices and well taps
    slots = _slots(devices, start)
    bands = _bands(devices, pitch_um)
    wells = {}
    for slot in slots:
        if slot.device is None:
            box, line = strip.tap(canvas, slot.x, bands[slot.well], TAP_HEIGHT, "nsdm",
                                  slot.well)
            slot.lines.append(line)
        else:
            device = slot.device
            drawn, lines = strip.device(canvas, device.model, device.size("w"),
                                        device.size("l"), device.nodes[:3], slot.x,
                                        bands[slot.well])
            slot.lines += lines
            box = drawn.diff
        if slot.well:
            wells.setdefault(slot.well, []).append(box)
    enclosure = tech.rule("nwell.pdiff_enclosure")
    for well, boxes in wells.items():
        canvas.box("nwell", min(box[0] for box in boxes) - enclosure,
                   min(box[1] for box in boxes) - enclosure,
                   max(box[2] for box in boxes) + enclosure,
                   max(box[3] for box in boxes) + enclosure)

    # rails
    area_end = round(slots[-1].x + slots[-1].length + AREA_MARGIN, 6)
    rails, x = {}, area_end
    for rail in BUNDLE:
        rails[rail] = (x, round(x + widths[rail], 6))
        x = round(x + widths[rail] + strap.GAP, 6)
    right = snap_up(x + guard_ring.met1_space() + ring_half)
    for rail, (x1, x2) in rails.items():
        canvas.box("met1", x1, 0.0, x2, pitch_um)
        canvas.pin("met1", rail, x1, 0.0, x2, strap.PAD)

    # substrate ring, shared with the rows above and below
    ring = guard_ring.draw(canvas, centre=(0.0, 0.0, right, pitch_um), net="VSUB",
                           sides={"bottom": "li", "top": "li"})
    left_edge = ring.met1["left"][0]
    right_edge = ring.met1["right"][2]

    # rail tracks, the nearest rail highest, each climbing onto its rail's top pad
    lines = [line for slot in slots for line in slot.lines]
    level = round(pitch_um - EDGE_SPACE - RAIL_TRACK / 2, 6)
    tracks = {}
    for rail in BUNDLE:
        tracks[rail] = level
        level = round(level - RAIL_PITCH, 6)
    pad_half = (tech.rule("via.size") + 2 * tech.rule("met2.via_enclosure_end")) / 2
    top = round(pitch_um - EDGE_SPACE, 6)
    via_size, via_space = tech.rule("via.size"), tech.rule("via.space")
    met1_end = tech.rule("met1.via_enclosure_end")
    for rail, (x1, x2) in rails.items():
        xs = [x for net, x, _, _ in lines if net == rail]
        low = round(min(xs, default=x1) - pad_half, 6)
        y = tracks[rail]
        riser = min(x2, round(x1 + RISER_WIDTH, 6))
        canvas.box("met2", low, y - RAIL_TRACK / 2, riser, y + RAIL_TRACK / 2)
        canvas.box("met2", x1, y - RAIL_TRACK / 2, riser, top)
        canvas.cuts("via", x1 + met1_end, pitch_um - strap.PAD + met1_end, riser - met1_end,
                    pitch_um - met1_end, via_size, via_space)

    # signal tracks below the rails, packed from the left
    ceiling = round(level + RAIL_PITCH - RAIL_TRACK / 2 - 0.2 - TRACK_WIDTH / 2, 6)
    levels = []
    y = round(EDGE_SPACE + pad_half + 0.02, 6)
    while y <= ceiling + 1e-9:
        levels.append(y)
        y = round(y + TRACK_PITCH, 6)
    spans = [(net, left_edge if net in inputs else low, right_edge if net in outputs else high)
             for net, low, high in strip.spans(lines, rails, pad_half)]
    missing = [port for port in inputs + outputs if port not in {span[0] for span in spans}]
    if missing:
        raise DrawError(f"{name}: no device reaches the port {', '.join(missing)}")
    tracks.update(strip.pack(spans, levels, name))
    for net, low, high in spans:
        y = tracks[net]
        box = canvas.box("met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        if net in inputs:
            canvas.pin("met2", net, box[0], box[1], box[0] + 2 * TRACK_WIDTH, box[3])
        if net in outputs:
            canvas.pin("met2", net, box[2] - 2 * TRACK_WIDTH, box[1], box[2], box[3])

    # terminal lines up or down to their track
    strip.lines_to_tracks(canvas, lines, tracks, doubled=rails)

    canvas.rails = rails
    canvas.pitch = pitch_um
    canvas.slots = slots
    return canvas


# ============================================================================
# Column cell
# ============================================================================

def draw_column(layout, name, plan, row, pins):
    """Rows one above the other, strap markers on the rails and the bridges that
    the schematic's shared nodes ask for. pins are the row's (metal, net, box)."""
    canvas = Canvas(layout, name)
    step = row.pitch
    count = len(plan.rows)
    for index in range(count):
        canvas.place(row, 0.0, round(index * step, 6))

    # segment bodies between the pads
    for rail, (x1, x2) in row.rails.items():
        for index in range(count):
            bottom = round(index * step + strap.PAD, 6)
            canvas.box("met1_res", x1, bottom, x2, round(bottom + plan.chains[rail].length, 6))

    # bridges across the gap at shared nodes
    height = round(count * step, 6)
    for inner, outer, node in bridges(plan):
        y = round(node * step, 6)
        low = max(0.0, round(y - strap.PAD + BRIDGE_INSET, 6))
        high = min(height, round(y + strap.PAD - BRIDGE_INSET, 6))
        canvas.box("met1", row.rails[inner][1], low, row.rails[outer][0], high)

    # ports: lines per row, rails and substrate at the bottom
    labelled = set()
    for metal, net, box in pins:
        for index, pins in enumerate(plan.rows):
            if net in plan.chains:
                if index:
                    continue
                label = plan.chains[net].nodes[0]
            elif net == "VSUB":
                if index:
                    continue
                label = pins[net]
            else:
                label = pins[net]
            dy = round(index * step, 6)
            canvas.pin(metal, label, box[0], box[1] + dy, box[2], box[3] + dy)
            labelled.add(label)
    missing = sorted(set(plan.ports) - labelled)
    extra = sorted(labelled - set(plan.ports))
    if missing or extra:
        raise SchematicError(f"{name}: ports without a pin: {', '.join(missing) or 'none'}; "
                             f"pins that are no port: {', '.join(extra) or 'none'}")
    canvas.plan = plan
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m licop.blocks.rowdriver")
    parser.add_argument("--schematic", action="store_true",
                        help="write cells/rowdrv16_shared.spice and cells/rowdrv16_split.spice")
    parser.add_argument("--out", type=Path, default=CELLS)
    args = parser.parse_args(argv)
    if not args.schematic:
        parser.error("nothing to do; give --schematic")
    write_schematics(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

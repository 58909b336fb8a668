# ----------------------------------------------------------------------------
# pump.py   RST/TG boost charge pump layout
# ----------------------------------------------------------------------------
"""pump_boost drawn whole: a strip of switches, logic and resistors in one
p+ ring, with the MIM unit-cell array of the flying capacitors and the
reservoir above it.

Every device of the strip has an x slot of its own, so each terminal rises
or falls as a straight met1 line to the met2 track of its net. The MIM
plates come down to their tracks on met3 and met4.
"""

import math
from dataclasses import dataclass, field

from licop import tech
from licop.blocks import strip
from licop.draw import Canvas, DrawError, snap, snap_up
from licop.primitives import guard_ring, mimcap, mos, polyres
from licop.primitives.part import Part
from licop.pump_circuit import FINGER_MAX
from licop.schematic import SchematicError, load

CELL = "pump_boost"
RAILS = ("VSS", "VDD", "VBOOST")
INPUTS = ("EN", "CLK", "VREF", "T0", "T1", "T2", "T3")


TRACK_WIDTH = 0.30
TRACK_PITCH = 0.50
WIDE_TRACK  = 1.00      # rails and MIM plates
WIDE_PITCH  = 1.20
SLOT_GAP    = 0.30      # hvdifftap.15a between slots
TAP_GAP     = 0.40      # tap to a slot of the other implant
TAP_REACH   = 10.0      # diffusion to its tap, inside LU.3's 15 um
RES_GAP     = 1.50      # resistor chain to its neighbours, rpm.2 between chains
WELL_SPACE  = 2.0       # nwell.8 between HV n-wells

# MIM array
UNIT        = 30.0
UNIT_GAP    = 1.5       # met3 plates of two capacitors 1.2 apart (capm.2b)
ARRAY_SPACE = 3.0       # ring to the lowest capm, past capm.11
DESCENT     = 8.0       # width of a plate's met3 or met4 run to its track
VIA3_PITCH  = 2.0       # top-plate via3 array of a unit cell
VIA2_SIZE, VIA2_SPACE = 0.2, 0.2
VIA3_SIZE, VIA3_SPACE = 0.2, 0.2
CUT_INSET   = 0.1       # cut array inside a crossing


@dataclass
class Finger:
    """One MOS device line of the schematic, drawn as one finger."""
    name: str
    model: str
    nodes: list
    w: float
    l: float

    @property
    def kind(self):
        return tech.device(self.model)["type"]

    @property
    def well(self):
        return self.nodes[3] if self.kind == "p" else None


@dataclass
class Chain:
    """Resistors in series, drawn as one row of segments."""
    lengths: list
    nodes: list        # named at the ends of each resistor, None inside one
    names: list


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    cells: int


@dataclass
class Slot:
    x: float
    length: float
    kind: str                  # mos, tap or res
    item: object = None
    net: str = None            # tap net
    well: str = None           # band of a PMOS or an n tap
    lines: list = field(default_factory=list)   # (net, x, low, high)


@dataclass
class PumpPlan:
    ports: list
    fingers: list
    chains: list
    mims: list


# ============================================================================
# Schematic
# ============================================================================

def _finger(device, source):
    if len(device.nodes) != 4:
        raise SchematicError(f"{device.name} in {source}: a MOS device needs four nodes")
    for key in ("nf", "mult", "m"):
        if device.params.get(key, 1) != 1:
            raise SchematicError(f"{device.name} in {source}: {key}={device.params[key]:g}; "
                                 "a device line is drawn from its w alone")
    kind = tech.device(device.model)["type"]
    well = device.nodes[3] if kind == "p" else None
    if kind == "n" and well is None and device.nodes[3] != "VSS":
        raise SchematicError(f"{device.name} in {source}: an NMOS body must be VSS, the "
                             f"ring's net (got {device.nodes[3]})")
    if kind == "p" and well not in FINGER_MAX:
        raise SchematicError(f"{device.name} in {source}: a PMOS well must be VDD or VBOOST "
                             f"(got {well})")
    w, l = device.size("w"), device.size("l")
    if w > FINGER_MAX[well] + 1e-9:
        raise SchematicError(f"{device.name} in {source}: w = {w:g} um is wider than its "
                             f"{FINGER_MAX[well]:g} um band; the schematic must give it as "
                             "parallel fingers")
    try:
        mos.check_size(device.model, w, l)
    except (DrawError, ValueError) as error:
        raise SchematicError(f"{device.name} in {source}: {error}") from None
    return Finger(device.name, device.model, list(device.nodes), w, l)


def _chains(resistors, source, longest):
    """Series strings of resistors, each cut into segments no longer than longest."""
    ends = {}
    for resistor in resistors:
        if len(resistor.nodes) != 3 or resistor.nodes[2] != "VSS":
            raise SchematicError(f"{resistor.name} in {source}: a poly resistor needs two "
                                 "ends and the body VSS")
        for net in resistor.nodes[:2]:
            ends.setdefault(net, []).append(resistor)
    left = list(resistors)
    chains = []
    while left:
        # start at an end that no other resistor of the string shares
        start = next(((resistor, net) for resistor in left for net in resistor.nodes[:2]
                      if len([r for r in ends[net] if r in left]) == 1), None)
        if start is None:
            raise SchematicError(f"{source}: the poly resistors close a loop")
        resistor, net = start
        lengths, nodes, names = [], [net], []
        while True:
            left.remove(resistor)
            far = resistor.nodes[1] if resistor.nodes[0] == net else resistor.nodes[0]
            length = resistor.size("l")
            count = math.ceil(length / longest - 1e-9)
            pieces = [snap(length / count)] * (count - 1)
            pieces.append(round(length - sum(pieces), 6))
            lengths += pieces
            nodes += [None] * (count - 1) + [far]
            names.append(resistor.name)
            following = [r for r in ends[far] if r in left]
            if len(following) != 1 or len(ends[far]) != 2:
                break
            resistor, net = following[0], far
        chains.append(Chain(lengths, nodes, names))
    return chains


def read(folder=None):
    """Devices of cells/pump_boost.spice, ready to draw."""
    cell = load(CELL, folder)
    fingers, resistors, mims = [], [], []
    for device in cell.devices:
        if device.model in tech.DEVICES:
            fingers.append(_finger(device, cell.source))
        elif device.model == polyres.DEVICE:
            resistors.append(device)
        elif device.model == mimcap.DEVICE:
            if device.size("w") != UNIT or device.size("l") != UNIT:
                raise SchematicError(f"{device.name} in {cell.source}: a MIM must be "
                                     f"{UNIT:g} um unit cells (w = l = {UNIT:g}, m cells)")
            cells = device.params.get("m", 1)
            if cells != int(cells) or cells < 1:
                raise SchematicError(f"{device.name} in {cell.source}: m = {cells} is no "
                                     "whole number of cells")
            mims.append(Mim(device.name, device.nodes[0], device.nodes[1], int(cells)))
        else:
            raise SchematicError(f"{device.name} in {cell.source}: licop draws no "
                                 f"{device.model} in the pump")
    missing = [port for port in RAILS + INPUTS if port not in cell.ports]
    if missing:
        raise SchematicError(f"{cell.source}: the pump needs the ports {', '.join(missing)}")
    longest = FINGER_MAX[None] - 2 * polyres.HEAD
    return PumpPlan(cell.ports, fingers, _chains(resistors, cell.source, longest), mims)


# ============================================================================
# Strip floorplan
# ============================================================================

def _slot_length(finger):
    return round(2 * mos.SD + finger.l, 6)


def _order(plan):
    """The doubler's switches and plate drivers first, below the flying capacitors."""
    plates = {net for mim in plan.mims if mim.top not in RAILS for net in (mim.top, mim.bottom)}
    first = [finger for finger in plan.fingers
             if any(net in plates for net in finger.nodes[:3])]
    return first + [finger for finger in plan.fingers if finger not in first]


def slots(plan, start):
    """x slots: MOS fingers with n taps for their wells and p taps for the
    substrate, then the resistor chains."""
    found = []
    taps = {}
    x = start

    def tap(net, well):
        nonlocal x
        if found:
            x = round(x - SLOT_GAP + TAP_GAP, 6)
        found.append(Slot(x, strip.TAP_LENGTH, "tap", net=net, well=well))
        taps[well] = x
        x = round(x + strip.TAP_LENGTH + TAP_GAP, 6)

    for finger in _order(plan):
        length = _slot_length(finger)
        band = finger.well
        if band not in taps or x + length - taps[band] > TAP_REACH:
            tap("VSS" if band is None else band, band)
        found.append(Slot(x, length, "mos", finger, well=band))
        x = round(x + length + SLOT_GAP, 6)
    x = round(x - SLOT_GAP + RES_GAP, 6)
    for chain in plan.chains:
        width = round((len(chain.lengths) - 1) * polyres.pitch() + polyres.WIDTH, 6)
        found.append(Slot(x, width, "res", chain))
        x = round(x + width + RES_GAP, 6)
    tap("VSS", None)
    return found


def bands(plan):
    """Lower diffusion edge and height of the substrate band and each well band."""
    ring = guard_ring.WIDTH / 2
    bottom = snap_up(ring + max(tech.rule("ring.diff_space"), polyres.DIFF_SPACE))
    heights = {None: FINGER_MAX[None]}
    for finger in plan.fingers:
        if finger.well is not None:
            heights[finger.well] = max(heights.get(finger.well, 0.0), finger.w)
    found = {None: (bottom, heights[None])}
    top = bottom + heights[None]
    enclosure = tech.rule("nwell.pdiff_enclosure")
    # the p taps of the substrate band run its full height
    space = max(tech.rule("nwell.ndiff_space"), tech.rule("nwell.ptap_space"))
    for well in [well for well in heights if well is not None]:
        low = snap_up(top + space + enclosure)
        found[well] = (low, heights[well])
        top = low + heights[well] + enclosure
        space = WELL_SPACE
    return found, top


def _res(canvas, slot, y):
    chain = slot.item
    part = polyres.draw(canvas, chain.lengths, chain.nodes, x=slot.x, y=y + polyres.HEAD,
                        name=f"XR{chain.names[0][1:]}_")
    for net in {net for net in chain.nodes if net}:
        for layer, box in part.ports[net]:
            if layer == "mcon":
                slot.lines.append((net, snap((box[0] + box[2]) / 2), box[1], box[3]))
    return part


# ============================================================================
# MIM array
# ============================================================================

def array_shape(plan, width):
    """Columns and the cell (column, row) of every unit of each capacitor.

    The flying capacitors take square blocks in the bottom row band, side by
    side from the left, and the reservoir fills the rest row by row.
    """
    pitch = UNIT + UNIT_GAP
    columns = max(1, int((width + UNIT_GAP) // pitch))
    owner = {}
    column = 0
    flying = [mim for mim in plan.mims if mim.top not in RAILS]
    side = max((math.ceil(math.sqrt(mim.cells)) for mim in flying), default=0)
    for mim in flying:
        placed = 0
        for row in range(side):
            for offset in range(side):
                if placed < mim.cells:
                    owner[(column + offset, row)] = mim
                    placed += 1
        column += side
    if column > columns:
        raise DrawError(f"the flying capacitors need {column} columns of unit cells, the "
                        f"strip is {columns} wide")
    for mim in [mim for mim in plan.mims if mim.top in RAILS]:
        placed, row = 0, 0
        while placed < mim.cells:
            for index in range(columns):
                if (index, row) not in owner and placed < mim.cells:
                    owner[(index, row)] = mim
                    placed += 1
            row += 1
    return columns, owner


def draw_array(canvas, plan, x0, y0, width):
    """Unit cells with each capacitor's plates joined across the gaps; returns
    {mim name: (bottom row x span, met3 bottom edge, met4 bottom edge)}."""
    pitch = UNIT + UNIT_GAP
    _, owner = array_shape(plan, width)
    inset = mimcap.VIA3_INSET - mimcap.MET4_VIA3_ENCLOSURE
    enclosure = mimcap.MET3_ENCLOSURE
    spans = {}
    for (column, row), mim in owner.items():
        x, y = round(x0 + column * pitch, 6), round(y0 + row * pitch, 6)
        mimcap.draw(canvas, UNIT, UNIT, (mim.top, mim.bottom), x=x, y=y,
                    name=f"{mim.name}_{column}_{row}", via_space=VIA3_PITCH - mimcap.VIA3_SIZE)
        plate = canvas.box("met4", x + inset, y + inset, x + UNIT - inset, y + UNIT - inset)
        if owner.get((column + 1, row)) is mim:
            canvas.box("met3", x + UNIT, y - enclosure, x + pitch, y + UNIT + enclosure)
            canvas.box("met4", x + UNIT - inset, plate[1], x + pitch + inset, plate[3])
        if owner.get((column, row + 1)) is mim:
            canvas.box("met3", x - enclosure, y + UNIT, x + UNIT + enclosure, y + pitch)
            canvas.box("met4", plate[0], y + UNIT - inset, plate[2], y + pitch + inset)
            if owner.get((column + 1, row)) is mim and owner.get((column + 1, row + 1)) is mim:
                canvas.box("met3", x + UNIT, y + UNIT, x + pitch, y + pitch)
                canvas.box("met4", x + UNIT - inset, y + UNIT - inset, x + pitch + inset,
                           y + pitch + inset)
        if row == 0:
            low, high = spans.get(mim.name, (x, x + UNIT))[:2]
            spans[mim.name] = (min(low, x + inset), max(high, x + UNIT - inset),
                               y - enclosure, y + inset)
    return spans


def _cut_row(canvas, cut, size, space, x1, y1, x2, y2):
    canvas.cuts(cut, x1 + CUT_INSET, y1 + CUT_INSET, x2 - CUT_INSET, y2 - CUT_INSET, size, space)


# ============================================================================
# Pump cell
# ============================================================================

def draw_pump(layout, plan, name=CELL):
    canvas = Canvas(layout, name)
    ring_half = guard_ring.WIDTH / 2
    start = round(ring_half + guard_ring.met1_space() + 1.0, 6)

    # devices, taps and resistors
    found = slots(plan, start)
    levels, band_top = bands(plan)
    wells, parts = {}, []
    for slot in found:
        low, height = levels[slot.well]
        if slot.kind == "tap":
            box, line = strip.tap(canvas, slot.x, low, height,
                                  "psdm" if slot.well is None else "nsdm", slot.net)
            slot.lines.append(line)
            parts.append(Part(diffs=[("p" if slot.well is None else "n", box)]))
        elif slot.kind == "mos":
            # NMOS stand on the substrate band's upper edge, next to the tracks
            if slot.well is None:
                low = round(low + height - slot.item.w, 6)
            finger = slot.item
            drawn, lines = strip.device(canvas, finger.model, finger.w, finger.l,
                                        finger.nodes[:3], slot.x, low)
            slot.lines += lines
            box = drawn.diff
            parts.append(Part(diffs=[(drawn.kind, box)], extent=drawn.extent))
        else:
            parts.append(_res(canvas, slot, low))
            continue
        if slot.well:
            wells.setdefault(slot.well, []).append(box)
    enclosure = tech.rule("nwell.pdiff_enclosure")
    for well, boxes in wells.items():
        parts.append(Part(wells=[canvas.box("nwell", min(box[0] for box in boxes) - enclosure,
                                            min(box[1] for box in boxes) - enclosure,
                                            max(box[2] for box in boxes) + enclosure,
                                            max(box[3] for box in boxes) + enclosure)]))

    # tracks, the signals packed upward and the wide nets above them
    lines = [line for slot in found for line in slot.lines]
    pad_half = (tech.rule("via.size") + 2 * tech.rule("met2.via_enclosure_end")) / 2
    plates = [net for mim in plan.mims for net in (mim.top, mim.bottom) if net not in RAILS]
    wide = list(RAILS) + [net for net in dict.fromkeys(plates)]
    left_edge = round(-ring_half - guard_ring.met1_space(), 6)
    spans = [(net, left_edge if net in INPUTS else low, high)
             for net, low, high in strip.spans(lines, wide, pad_half)]
    missing = [port for port in INPUTS if port not in {span[0] for span in spans}]
    if missing:
        raise DrawError(f"{name}: no device reaches the port {', '.join(missing)}")
    count = len(spans)
    # The signal tracks start at the top of the substrate band, so the lines
    # of the small devices in every band stay short. Long parallel lines had
    # coupled a level shifter's two outputs by 8.5 fF and pushed one of them
    # 0.47 V below ground.
    low, height = levels[None]
    floor = round(low + height + pad_half, 6)
    signal_levels = [round(floor + index * TRACK_PITCH, 6) for index in range(count)]
    tracks = strip.pack(spans, signal_levels, name)
    y = round(max(tracks.values(), default=0.0) + TRACK_PITCH + WIDE_PITCH / 2, 6)
    for net in reversed(wide):
        tracks[net] = y
        y = round(y + WIDE_PITCH, 6)

    # ring around the devices and the highest track's via pads
    highest = round(y - WIDE_PITCH + WIDE_TRACK / 2, 6)
    inner = guard_ring.around(parts, kind="p", metal=[(start, highest - 1.0, start + 1.0, highest)])
    if inner[0] < ring_half - 1e-9 or inner[1] < ring_half - 1e-9:
        raise DrawError(f"{name}: the strip reaches past the ring's lower left corner")
    right = snap_up(inner[2] + ring_half)
    top = snap_up(inner[3] + ring_half)
    ring = guard_ring.draw(canvas, centre=(0.0, 0.0, right, top), net="VSS")
    left_met1 = ring.met1["left"]

    # signal tracks, the inputs pinned at the ring's left side
    for net, low, high in spans:
        y = tracks[net]
        box = canvas.box("met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        if net in INPUTS:
            canvas.pin("met2", net, box[0], box[1], box[0] + 2 * TRACK_WIDTH, box[3])

    # terminal lines up or down to their track
    strip.lines_to_tracks(canvas, lines, tracks, doubled=wide)

    # MIM array above the ring, each plate's run placed under its own cells
    array_y = round(top + ring_half + ARRAY_SPACE, 6)
    plates_at = draw_array(canvas, plan, start, array_y, right - start)
    runs, taken = [], []
    for mim in plan.mims:
        low, high, met3_edge, met4_edge = plates_at[mim.name]
        for net, layer, edge in ((mim.bottom, "met3", met3_edge), (mim.top, "met4", met4_edge)):
            x = snap(low + 1.0)
            while any(x < other + DESCENT + 1.0 and other < x + DESCENT + 1.0
                      for other in taken):
                x = snap(x + 1.0)
            if x + DESCENT > high - 1.0:
                raise DrawError(f"{name}: no room for the {layer} run of {net} under the "
                                f"{mim.name} cells")
            taken.append(x)
            runs.append((net, layer, x, edge))

    # wide tracks from their first terminal or run to the last, the rails
    # from the ring's left side
    wide_spans = {}
    for net in wide:
        xs = [x for line_net, x, _, _ in lines if line_net == net]
        xs += [x for run_net, _, run_x, _ in runs if run_net == net for x in (run_x, run_x + DESCENT)]
        if not xs:
            raise DrawError(f"{name}: nothing reaches {net}")
        low = left_met1[0] - 0.2 if net in RAILS else round(min(xs) - pad_half, 6)
        wide_spans[net] = (low, round(max(xs) + pad_half, 6))
    for net, (low, high) in wide_spans.items():
        y = tracks[net]
        canvas.box("met2", low, y - WIDE_TRACK / 2, high, y + WIDE_TRACK / 2)
        if net in RAILS:
            canvas.pin("met2", net, low, y - WIDE_TRACK / 2, low + 2 * WIDE_TRACK,
                       y + WIDE_TRACK / 2)
    y = tracks["VSS"]
    centre = snap((left_met1[0] + left_met1[2]) / 2)
    half = tech.rule("via.size") / 2
    end = tech.rule("met2.via_enclosure_end")
    side = half + tech.rule("met1.via_enclosure_end")
    canvas.box("met1", centre - side, y - WIDE_TRACK / 2, centre + side, y + WIDE_TRACK / 2)
    canvas.cuts("via", centre - half, y - WIDE_TRACK / 2 + end, centre + half,
                y + WIDE_TRACK / 2 - end, tech.rule("via.size"), tech.rule("via.space"))

    # plate runs, met4 through a met3 landing
    for net, layer, x, edge in runs:
        y = tracks[net]
        track_low, track_high = y - WIDE_TRACK / 2, y + WIDE_TRACK / 2
        canvas.box(layer, x, track_low, x + DESCENT, edge)
        if layer == "met4":
            canvas.box("met3", x, track_low, x + DESCENT, track_high)
            _cut_row(canvas, "via3", VIA3_SIZE, VIA3_SPACE, x, track_low, x + DESCENT,
                     track_high)
        _cut_row(canvas, "via2", VIA2_SIZE, VIA2_SPACE, x, track_low, x + DESCENT, track_high)
    canvas.tracks = tracks
    canvas.slots = found
    return canvas

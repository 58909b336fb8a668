# ----------------------------------------------------------------------------
# junctions.py   drawn source and drain junctions per gate
# ----------------------------------------------------------------------------
"""Measures w, l, area and perimeter of every drawn gate and checks a schematic.

A diffusion piece that several gates touch is split equally among them, as
Magic extracts it, and its perimeter includes the edges along the gates.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from licop import schematic, tech

NFET   = "sky130_fd_pr__nfet_g5v0d10v5"
PFET   = "sky130_fd_pr__pfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

# um and um2
TOLERANCE = 0.5e-4

KEYS = ("w", "l", "ad", "as", "pd", "ps")


class JunctionError(ValueError):
    """A layout whose transistors cannot be measured."""


@dataclass(frozen=True)
class Gate:
    """One drawn transistor, lengths in um and areas in um2."""
    model: str
    w: float
    l: float
    terminals: tuple
    centre: tuple = (0.0, 0.0)
    pieces: tuple = ()      # box of each terminal's diffusion piece

    def describe(self):
        (area1, perimeter1), (area2, perimeter2) = self.terminals
        return (f"gate at ({self.centre[0]:g}, {self.centre[1]:g}) {self.model} "
                f"w={self.w:g} l={self.l:g} junctions ({area1:g} um2, {perimeter1:g} um) "
                f"and ({area2:g} um2, {perimeter2:g} um)")


# ============================================================================
# Layout
# ============================================================================

def _region(cell, name):
    index = cell.layout().find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _model(gate, nwell, lvtn, where):
    region = db.Region(gate)
    in_well = not region.inside(nwell).is_empty()
    in_lvtn = not region.inside(lvtn).is_empty()
    if in_well != (not region.overlapping(nwell).is_empty()):
        raise JunctionError(f"the gate at {where} is partly in nwell")
    if in_lvtn != (not region.overlapping(lvtn).is_empty()):
        raise JunctionError(f"the gate at {where} is partly under lvtn")
    if in_well and in_lvtn:
        raise JunctionError(f"the gate at {where} is in nwell and under lvtn, "
                            "which is no device that licop draws")
    if in_well:
        return PFET
    return NATIVE if in_lvtn else NFET


def _touching(edge, candidates):
    """Pieces that share a stretch of edge with the gate."""
    side = db.Edges([edge])
    return [index for index, outline in candidates if not (side & outline).is_empty()]


def _box(box, dbu):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def measure(cell):
    """Every gate of a cell, flattened through its hierarchy, in rows from the bottom."""
    dbu = cell.layout().dbu
    diff = _region(cell, "diff")
    poly = _region(cell, "poly")
    nwell = _region(cell, "nwell")
    lvtn = _region(cell, "lvtn")
    gates = list((diff & poly).merged().each())
    pieces = list((diff - poly).merged().each())
    outlines = [db.Edges(piece) for piece in pieces]

    # source and drain pieces of each gate
    found = []
    shares = [0] * len(pieces)
    for gate in gates:
        box = gate.bbox()
        where = f"({box.center().x * dbu:g}, {box.center().y * dbu:g}) um"
        if not gate.is_box():
            raise JunctionError(f"the gate at {where} is not a rectangle")
        candidates = [(index, outlines[index]) for index, piece in enumerate(pieces)
                      if piece.bbox().touches(box)]
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        across_x = [_touching(db.Edge(left, bottom, left, top), candidates),
                    _touching(db.Edge(right, bottom, right, top), candidates)]
        across_y = [_touching(db.Edge(left, bottom, right, bottom), candidates),
                    _touching(db.Edge(left, top, right, top), candidates)]
        along_x = all(across_x)
        along_y = all(across_y)
        if along_x == along_y:
            raise JunctionError(f"the gate at {where} needs diffusion on exactly two "
                                "opposite sides")
        sides = across_x if along_x else across_y
        if any(len(side) != 1 for side in sides):
            raise JunctionError(f"the gate at {where} has more than one diffusion piece "
                                "on one side")
        if along_x:
            w, l = box.height(), box.width()
        else:
            w, l = box.width(), box.height()
        terminals = [side[0] for side in sides]
        for index in terminals:
            shares[index] += 1
        found.append((gate, where, w, l, terminals))

    # equal shares of each piece
    result = []
    for gate, where, w, l, terminals in found:
        junctions = []
        for index in terminals:
            area = pieces[index].area() * dbu ** 2 / shares[index]
            perimeter = pieces[index].perimeter() * dbu / shares[index]
            junctions.append((round(area, 6), round(perimeter, 6)))
        centre = gate.bbox().center()
        boxes = tuple(_box(pieces[index].bbox(), dbu) for index in terminals)
        result.append(Gate(_model(gate, nwell, lvtn, where), round(w * dbu, 6),
                           round(l * dbu, 6), tuple(junctions),
                           (round(centre.x * dbu, 6), round(centre.y * dbu, 6)), boxes))
    return sorted(result, key=lambda gate: (gate.centre[1], gate.centre[0]))


def measure_gds(path, name=None):
    """Gates of cell name (default: the only top cell) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"cannot read {path}: {error}") from None
    if name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise JunctionError(f"{path} has {len(tops)} top cells, expected one")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise JunctionError(f"{path} holds no cell {name}")
    return measure(cell)


# ============================================================================
# Schematic
# ============================================================================

def schematic_devices(name, folder=None, within=()):
    """MOS devices of a cell, with those of the library cells it instantiates."""
    if name in within:
        raise schematic.SchematicError(f"{name} instantiates itself through "
                                       f"{' / '.join(within)}")
    folder = Path(folder or schematic.CELLS)
    cell = schematic.load(name, folder)
    devices = schematic.mos_devices(cell)
    for instance in cell.devices:
        if instance.model not in tech.DEVICES and (folder / f"{instance.model}.spice").exists():
            for device in schematic_devices(instance.model, folder, within + (name,)):
                devices.append(schematic.Device(f"{instance.name}/{device.name}",
                                                device.nodes, device.model, device.params))
    return devices


# ============================================================================
# Comparison
# ============================================================================

def _close(first, second, tolerance):
    return abs(first - second) <= tolerance + 1e-12


def _fits(device, gate, tolerance):
    params = device.params
    if device.model != gate.model:
        return False
    if not (_close(params["w"], gate.w, tolerance) and _close(params["l"], gate.l, tolerance)):
        return False
    drain = (params["ad"], params["pd"])
    source = (params["as"], params["ps"])

    def same(pair, terminal):
        return all(_close(value, drawn, tolerance) for value, drawn in zip(pair, terminal))

    first, second = gate.terminals
    return (same(drain, first) and same(source, second)) or \
        (same(drain, second) and same(source, first))


def _match(devices, gates, tolerance):
    """Largest one-to-one pairing of devices and gates; return the gate of each device."""
    options = [[index for index, gate in enumerate(gates) if _fits(device, gate, tolerance)]
               for device in devices]
    owner = [None] * len(gates)

    def claim(device, seen):
        for index in options[device]:
            if index in seen:
                continue
            seen.add(index)
            if owner[index] is None or claim(owner[index], seen):
                owner[index] = device
                return True
        return False

    for device in range(len(devices)):
        claim(device, set())
    return owner


def _describe(device):
    values = " ".join(f"{key}={device.params[key]:g}" for key in KEYS if key in device.params)
    return f"{device.name} {device.model} {values}"


def compare(devices, gates, tolerance=TOLERANCE):
    """Readable mismatches between schematic MOS devices and drawn gates."""
    problems = []
    usable = []
    for device in devices:
        missing = [key for key in KEYS if key not in device.params]
        extra = [key for key in ("nf", "mult", "m") if device.params.get(key, 1) != 1]
        if missing:
            problems.append(f"{device.name} has no {', '.join(missing)}")
        elif extra:
            problems.append(f"{device.name} has {', '.join(extra)} other than 1; "
                            "each device line must be one drawn gate")
        else:
            usable.append(device)

    owner = _match(usable, gates, tolerance)
    matched = {device for device in owner if device is not None}
    for index, device in enumerate(usable):
        if index in matched:
            continue
        params = device.params
        alike = [gate for gate in gates if gate.model == device.model
                 and _close(params["w"], gate.w, tolerance)
                 and _close(params["l"], gate.l, tolerance)]
        if alike:
            drawn = "; ".join(", ".join(f"({area:g}, {perimeter:g})"
                                        for area, perimeter in gate.terminals)
                              for gate in alike)
            problems.append(f"{_describe(device)} fits no free drawn gate; the gates of "
                            f"that size have junctions {drawn}")
        else:
            problems.append(f"{_describe(device)} has no drawn gate of that model and size")
    for index, gate in enumerate(gates):
        if owner[index] is None:
            problems.append(f"{gate.describe()} has no schematic device")
    return problems


def check(name, path, folder=None):
    """Mismatches between cell name's schematic and its GDS at path."""
    return compare(schematic_devices(name, folder), measure_gds(path, name))

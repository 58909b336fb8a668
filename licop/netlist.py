# ----------------------------------------------------------------------------
# netlist.py   SPICE subcircuit of a drawn cell
# ----------------------------------------------------------------------------
"""The kit device lines of a drawn cell, with the sizes and junctions that
its layout holds.

A generator records each device with its nets as it draws it. The sizes,
junction areas and perimeters are then measured from the written layout
(licop.junctions for the transistors), never taken from the arguments, so
the netlist says what was drawn.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from licop import draw, junctions, tech
from licop.primitives.part import Device

DIODES = {"sky130_fd_pr__diode_pw2nd_11v0"}
RESISTORS = {"sky130_fd_pr__res_generic_m1": "met1_res"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1": "capm"}
# poly resistors of one fixed width, by model
POLY_RESISTORS = {"sky130_fd_pr__res_high_po_0p35": 0.35}


class NetlistError(ValueError):
    """A drawn cell whose devices cannot be measured or named."""


@dataclass
class Circuit:
    """Ports and devices of one cell; the body nets replace a device's None."""
    ports: list
    devices: list = field(default_factory=list)
    substrate: str = None
    well: str = None

    def __post_init__(self):
        check_ports(self.ports)
        names = [device.name for device in self.devices]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise NetlistError(f"device names used twice: {', '.join(twice)}")

    def body(self, device):
        kind = "p" if device.model in tech.DEVICES and tech.device(device.model)["type"] == "p" \
            else "n"
        net = self.well if kind == "p" else self.substrate
        if net is None:
            side = "well" if kind == "p" else "substrate"
            raise NetlistError(f"{device.name} needs a {side} net, and the cell gives none")
        return net


def check_ports(ports):
    """Fail on an empty or repeated port name."""
    ports = list(ports)
    if not ports:
        raise NetlistError("a subcircuit needs at least one port")
    for port in ports:
        if not isinstance(port, str) or not port or any(ch.isspace() for ch in port):
            raise NetlistError(f"port {port!r} must be a name without spaces")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise NetlistError(f"the port list {' '.join(ports)} names {', '.join(twice)} "
                           "more than once")


def parts_devices(parts):
    return [device for part in parts for device in part.devices]


# ============================================================================
# Measurement
# ============================================================================

def _overlaps(first, second):
    return (min(first[2], second[2]) - max(first[0], second[0]) > 1e-9 and
            min(first[3], second[3]) - max(first[1], second[1]) > 1e-9)


def _inside(point, box):
    return box[0] - 1e-9 <= point[0] <= box[2] + 1e-9 and box[1] - 1e-9 <= point[1] <= box[3] + 1e-9


def _region(cell, layer):
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _pieces(region, box):
    """Pieces of a region that overlap a box, as (area um2, perimeter um, box)."""
    found = []
    for polygon in region.each():
        bbox = polygon.bbox()
        piece = tuple(round(value * draw.DBU, 6)
                      for value in (bbox.left, bbox.bottom, bbox.right, bbox.top))
        if _overlaps(piece, box):
            found.append((round(polygon.area() * draw.DBU ** 2, 6),
                          round(polygon.perimeter() * draw.DBU, 6), piece))
    return found


def _mos_line(device, gates, nodes):
    matches = [gate for gate in gates if _inside(gate.centre, device.box)]
    if len(matches) != 1:
        raise NetlistError(f"{device.name}: {len(matches)} drawn gates lie in its channel "
                           f"{device.box}")
    gate = matches[0]
    if gate.model != device.model:
        raise NetlistError(f"{device.name} is drawn as {gate.model}, not {device.model}")
    drain, source = device.terminals
    sides = [index for index, piece in enumerate(gate.pieces) if _overlaps(piece, drain)]
    if len(sides) != 1 or _overlaps(gate.pieces[1 - sides[0]], drain):
        raise NetlistError(f"{device.name}: its drain {drain} is not one side of its gate")
    if not _overlaps(gate.pieces[1 - sides[0]], source):
        raise NetlistError(f"{device.name}: its source {source} is not the other side of "
                           "its gate")
    (ad, pd), (area, perimeter) = gate.terminals[sides[0]], gate.terminals[1 - sides[0]]
    return (f"{device.name} {' '.join(nodes)} {device.model} w={gate.w:g} l={gate.l:g} nf=1\n"
            f"+ ad={ad:g} as={area:g} pd={pd:g} ps={perimeter:g}")


def _diode_line(device, cell, nodes):
    islands = _region(cell, "diff") & _region(cell, "diode")
    found = _pieces(islands.merged(), device.box)
    if len(found) != 1:
        raise NetlistError(f"{device.name}: {len(found)} diode islands lie in {device.box}")
    area, perimeter, _ = found[0]
    return f"{device.name} {' '.join(nodes)} {device.model} area={area:g} perim={perimeter:g}"


def _resistor_line(device, cell, nodes):
    found = _pieces(_region(cell, RESISTORS[device.model]), device.box)
    if len(found) != 1:
        raise NetlistError(f"{device.name}: {len(found)} resistor bodies lie in {device.box}")
    x1, y1, x2, y2 = found[0][2]
    width, length = round(y2 - y1, 6), round(x2 - x1, 6)
    return f"{device.name} {' '.join(nodes)} {device.model} w={width:g} l={length:g}"


def _poly_resistor_line(device, cell, nodes, body):
    """A p+ poly resistor: the marked poly of its body, L along y, body last."""
    found = _pieces(_region(cell, "poly_res") & _region(cell, "poly"), device.box)
    if len(found) != 1:
        raise NetlistError(f"{device.name}: {len(found)} resistor bodies lie in {device.box}")
    x1, y1, x2, y2 = found[0][2]
    width = round(x2 - x1, 6)
    if abs(width - POLY_RESISTORS[device.model]) > 1e-6:
        raise NetlistError(f"{device.name}: its body is {width:g} um wide, not the "
                           f"{POLY_RESISTORS[device.model]:g} um of {device.model}")
    return f"{device.name} {' '.join(nodes)} {body} {device.model} l={round(y2 - y1, 6):g}"


def _capacitor_line(device, cell, nodes):
    """A MIM capacitor: the capm over its bottom plate, W along x and L along y."""
    found = _pieces(_region(cell, CAPACITORS[device.model]) & _region(cell, "met3"), device.box)
    if len(found) != 1:
        raise NetlistError(f"{device.name}: {len(found)} capm plates lie in {device.box}")
    x1, y1, x2, y2 = found[0][2]
    return (f"{device.name} {' '.join(nodes)} {device.model} "
            f"w={round(x2 - x1, 6):g} l={round(y2 - y1, 6):g}")


def lines(circuit, cell):
    """Device lines of a circuit, measured from a drawn cell."""
    gates = junctions.measure(cell)
    result = []
    for device in circuit.devices:
        nodes = [circuit.body(device) if node is None else node for node in device.nodes]
        if device.model in DIODES:
            result.append(_diode_line(device, cell, nodes))
        elif device.model in RESISTORS:
            result.append(_resistor_line(device, cell, nodes))
        elif device.model in CAPACITORS:
            result.append(_capacitor_line(device, cell, nodes))
        elif device.model in POLY_RESISTORS:
            result.append(_poly_resistor_line(device, cell, nodes, circuit.body(device)))
        elif device.model in tech.DEVICES:
            result.append(_mos_line(device, gates, nodes + [circuit.body(device)]))
        else:
            raise NetlistError(f"{device.name}: licop draws no {device.model}")
    claimed = {gate.centre for gate in gates
               for device in circuit.devices if device.model in tech.DEVICES
               and _inside(gate.centre, device.box)}
    stray = [gate.describe() for gate in gates if gate.centre not in claimed]
    if stray:
        raise NetlistError(f"drawn gates with no device: {'; '.join(stray)}")
    return result


def _wrapped(head, words, width=78):
    """A SPICE line of words, continued with + past width characters."""
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def subckt(name, canvas):
    """SPICE text of a drawn cell that carries its circuit."""
    circuit = getattr(canvas, "circuit", None)
    if circuit is None:
        raise NetlistError(f"{name} was drawn without a circuit")
    rule = "* " + "-" * 76
    body = [rule, f"* {name}.spice   drawn cell, measured from its layout", rule,
            "* written by licop.netlist from the layout; a rebuild overwrites it",
            *_wrapped(f".subckt {name}", circuit.ports)]
    body += lines(circuit, canvas.cell)
    body.append(".ends")
    return "\n".join(body) + "\n"


def write(name, canvas, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(name, canvas))
    return path


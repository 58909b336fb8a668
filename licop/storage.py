# ----------------------------------------------------------------------------
# storage.py   storage-node capacitance and leakage of an extracted cell
# ----------------------------------------------------------------------------
"""Capacitance (AC) and leakage (DC) of inner nodes of an extracted netlist.

The inner nodes are brought out as extra ports of a copy of the subcircuit
and held by voltage sources at their held levels. A node's capacitance is
the reactive current of its source at 1 kHz with the other nodes AC-grounded,
and its leakage is the DC current that its source must deliver.
"""

import math
import re
import tempfile
from pathlib import Path

from licop import spice

FREQUENCY = 1e3

# a net name as Magic and ngspice write it
NET = re.compile(r"^[A-Za-z0-9_.$#\[\]/<>-]+$")


class StorageError(ValueError):
    """A netlist or bias that the study cannot use."""


# ============================================================================
# Netlist
# ============================================================================

def probe(text, cell, nodes):
    """The subcircuit cell renamed CELL_probe, with nodes appended to its ports."""
    lines = text.splitlines()
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise StorageError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].lower().startswith(".ends")), None)
    if end is None:
        raise StorageError(f"the subcircuit {cell} has no .ends")

    # ports, continuation lines included
    header_end = start
    while header_end + 1 < end and lines[header_end + 1].startswith("+"):
        header_end += 1
    ports = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:header_end + 1]]
                     ).split()[2:]
    body = lines[header_end + 1:end]
    # SPICE nets are case-insensitive
    nets = {token.lower() for line in body if line and line[0] not in "*.+"
            for token in line.split()[1:]}
    taken = {port.lower() for port in ports}
    for node in nodes:
        if not NET.match(node):
            raise StorageError(f"{node!r} is not a net name")
        if node.lower() in taken:
            raise StorageError(f"{node} is already a port of {cell}")
        if node.lower() not in nets:
            raise StorageError(f"the subcircuit {cell} has no net {node}")
    lines[start:header_end + 1] = [f".subckt {cell}_probe {' '.join(ports + list(nodes))}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Decks
# ============================================================================

def _check_bias(held, sources):
    if not held:
        raise StorageError("no node is held")
    for name, value in list(held.items()) + list(sources.items()):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StorageError(f"the level of {name} is {value!r}")


def _deck(title, netlist, cell, ports, held, sources, extra):
    """ports: the cell's own port nets in order; sources: port net to DC level."""
    lines = [title, f".include {Path(netlist).resolve()}"]
    for number, (net, value) in enumerate(sources.items()):
        lines.append(f"VP{number} {net} 0 dc {value}")
    for number, (node, value) in enumerate(held.items()):
        lines.append(f"VH_{node} h_{node} 0 dc {value} ac {1 if number == 0 else 0}")
    lines += extra
    nodes = " ".join(list(ports) + [f"h_{node}" for node in held])
    lines.append(f"XDUT {nodes} {cell}_probe")
    return lines


def _netlist(text, cell, held, folder):
    path = Path(folder) / f"{cell}_probe.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(probe(text, cell, list(held)))
    return path


def _start(title, text, cell, ports, held, sources, folder, extra):
    """Run folder and deck lines up to an open .control block."""
    _check_bias(held, sources)
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="licop-storage-"))
    netlist = _netlist(text, cell, held, folder)
    return folder, _deck(title, netlist, cell, ports, held, sources, extra) + [".control"]


def _finish(lines, figures, corner, temp, folder, header):
    deck = spice.compose("\n".join(lines + [".endc", ".end"]), corner, temp, header=header)
    # a signoff header holds its own seed
    return spice.run(deck, figures, folder=folder, seed=None if header else spice.SEED)


def matrix(text, cell, ports, held, sources, corner="tt", temp=27, folder=None, extra=(),
           header=None):
    """Capacitance matrix in F of the held nodes: (node, node) is a node's
    total capacitance and (node, other) its capacitance to another held node.

    ports lists the nets that the cell's ports connect to, in order; sources
    gives DC levels for some of them; held gives each probed inner node's
    level. extra holds more deck lines (bias networks). A header file in
    place of corner and temp is passed on to spice.compose.
    """
    folder, lines = _start("storage capacitance", text, cell, ports, held, sources, folder,
                           extra)
    names = list(held)
    # ngspice drops an alter made before the first analysis, so the first
    # node's AC drive is in the deck and the later ones are altered in
    figures = []
    for number, driven in enumerate(names):
        if number:
            for other in names:
                lines.append(f"alter @vh_{other}[acmag] = {1 if other == driven else 0}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index, node in enumerate(names):
            # the driven source delivers the node's charge, the others take
            # what crosses to them
            sign = "-" if node == driven else ""
            lines.append(f"let c_{number}_{index} = imag({sign}i(vh_{node})) / "
                         f"(2 * pi * {FREQUENCY:g})")
            lines.append(f"echo \"storage.c_{driven}_{node} = $&c_{number}_{index}\"")
            figures.append((driven, node))
    values = _finish(lines, [f"storage.c_{a}_{b}" for a, b in figures], corner, temp,
                     folder / "ac", header)
    result = {(a, b): values[f"storage.c_{a}_{b}"] for a, b in figures}
    for node in names:
        if result[(node, node)] <= 0:
            raise StorageError(f"the capacitance of {node} came out as "
                               f"{result[(node, node)]:g} F")
    return result


def capacitances(text, cell, ports, held, sources, corner="tt", temp=27, folder=None,
                 extra=(), header=None):
    """Total capacitance in F of each held node, the others AC-grounded."""
    found = matrix(text, cell, ports, held, sources, corner, temp, folder, extra, header)
    return {node: found[(node, node)] for node in held}


def leakages(text, cell, ports, held, sources, corner="tt", temp=27, folder=None, extra=(),
             header=None):
    """Current in A that leaves each held node into the cell at its held level."""
    folder, lines = _start("storage leakage", text, cell, ports, held, sources, folder, extra)
    lines.append("op")
    for number, node in enumerate(held):
        # the source delivers what leaves the node, so its own current is negative
        lines.append(f"let i_{number} = -i(vh_{node})")
        lines.append(f"echo \"storage.i_{node} = $&i_{number}\"")
    values = _finish(lines, [f"storage.i_{node}" for node in held], corner, temp, folder / "op",
                     header)
    return {node: values[f"storage.i_{node}"] for node in held}


def levels(text, cell, ports, held, sources, probes, corner="tt", temp=27, folder=None,
           extra=(), header=None):
    """DC level in V of inner nets of the cell with the held nodes at their levels."""
    if not probes:
        raise StorageError("no net to probe")
    folder, lines = _start("storage levels", text, cell, ports, held, sources, folder, extra)
    lines.append("op")
    for number, net in enumerate(probes):
        if not NET.match(net):
            raise StorageError(f"{net!r} is not a net name")
        lines.append(f"let v_{number} = v(xdut.{net})")
        lines.append(f"echo \"storage.v_{net} = $&v_{number}\"")
    values = _finish(lines, [f"storage.v_{net}" for net in probes], corner, temp, folder / "op",
                     header)
    return {net: values[f"storage.v_{net}"] for net in probes}


# ============================================================================
# Hand figures
# ============================================================================

def ratio(first, second):
    """Share of the first capacitor in a redistribution, C1/(C1 + C2)."""
    for value in (first, second):
        if not math.isfinite(value) or value <= 0:
            raise StorageError(f"a capacitance of {value!r} F cannot share charge")
    return first / (first + second)


def mismatch_pct(pairs):
    """Largest |C1 - C2| of the pairs in percent of the pair's mean, and its index."""
    worst, where = None, None
    for index, pair in enumerate(pairs):
        if len(pair) != 2:
            raise StorageError(f"pair {index} holds {len(pair)} capacitances, not two")
        for value in pair:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise StorageError(f"pair {index} holds a capacitance of {value!r} F")
        first, second = pair
        spread = abs(first - second) / ((first + second) / 2) * 100
        if worst is None or spread > worst:
            worst, where = spread, index
    if worst is None:
        raise StorageError("no capacitor pair to compare")
    return worst, where


def drift(leakage, capacitance, time):
    """Change in V of a node that loses leakage A for time s."""
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise StorageError(f"a capacitance of {capacitance!r} F holds no charge")
    if not math.isfinite(leakage) or not math.isfinite(time) or time < 0:
        raise StorageError(f"cannot take {leakage!r} A over {time!r} s")
    return -leakage * time / capacitance


def coupled(capacitances, node, moves):
    """Change in V of a floating node when its neighbours move.

    capacitances is a matrix as matrix() returns it, moves maps a neighbour
    to its change in V.
    """
    total = capacitances.get((node, node))
    if total is None or not math.isfinite(total) or total <= 0:
        raise StorageError(f"no capacitance of {node} to take the coupling over")
    change = 0.0
    for other, move in moves.items():
        if other == node:
            raise StorageError(f"{node} cannot couple to itself")
        if (node, other) not in capacitances and (other, node) not in capacitances:
            raise StorageError(f"no capacitance between {node} and {other}")
        between = capacitances.get((other, node), capacitances.get((node, other)))
        change += between / total * move
    return change

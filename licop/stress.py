# ----------------------------------------------------------------------------
# stress.py   MOS terminal stress over a transient run
# ----------------------------------------------------------------------------
"""Worst gate, drain-to-source and junction voltages of every MOS device of a run.

The netlist is the run's deck with its includes, flattened to the node names
that ngspice gives its vectors. The waveforms are the raw file, ASCII or
binary, that the deck writes. Anything that cannot be read raises StressError.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

DECK = "run.sp"
RAW  = "stress.raw"

# limits of the pump's stress rows, in V
LIMITS = {
    "stress_gate_v":  5.5,
    "stress_drain_v": 10.5,
    "junction_fwd_v": 0.4,
}

MOS = re.compile(r"^sky130_fd_pr__(?:special_|esd_|rf_)?([np])fet_")
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
NAMES = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}

# element letters that hold no MOS device and need no reading
PASSIVE = set("abcdefghiklrsvw")

# dot commands that change no connection
SETTINGS = {
    ".param", ".option", ".options", ".opt", ".temp", ".ic", ".nodeset", ".tran", ".op",
    ".dc", ".ac", ".noise", ".tf", ".meas", ".measure", ".save", ".print", ".plot",
    ".probe", ".model", ".func", ".csparam", ".title", ".width", ".four", ".sens",
    ".disto", ".pz", ".sp",
}

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")


class StressError(ValueError):
    """A run whose device stress cannot be measured."""


# ============================================================================
# Netlist
# ============================================================================

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    nodes: dict


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Scope:
    name: str
    ports: list
    where: str
    instances: list
    problems: list


def _strip(line):
    return re.split(r"(?:^|\s)(?:\$|;|//)", line, maxsplit=1)[0].rstrip()


def _is_kit_file(path):
    """Model files of the kit hold its device subcircuits, which are leaves here."""
    return any(part in ("libs.tech", "libs.ref") for part in Path(path).parts)


def _include_path(words, current, where):
    if len(words) < 2:
        raise StressError(f"{where}: an include without a file")
    name = words[1].strip("\"'")
    path = Path(name)
    if not path.is_absolute():
        path = current.parent / path
    return path


def _logical_lines(path, chain=(), title=True):
    """(text, where) of every line of a file and its includes, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist {path}")
    if path.resolve() in chain:
        raise StressError(f"{path} includes itself")
    chain = (*chain, path.resolve())

    raw = path.read_text(errors="replace").splitlines()
    joined = []
    for number, text in enumerate(raw, start=1):
        if title and number == 1:
            continue
        text = text.strip()
        if text.startswith("*") or not _strip(text):
            continue
        if text.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: a continuation line with nothing before it")
            joined[-1][0] += " " + _strip(text[1:])
            continue
        joined.append([_strip(text), f"{path}:{number}"])

    lines = []
    control = False
    for text, where in joined:
        words = text.split()
        head = words[0].lower()
        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            control = True
        elif head == ".end":
            break
        elif head.startswith(".inc"):
            included = _include_path(words, path, where)
            if not _is_kit_file(included):
                lines += _logical_lines(included, chain, title=False)
        elif head == ".lib":
            included = _include_path(words, path, where)
            if not _is_kit_file(included):
                lines.append((text, where))
        else:
            lines.append((text, where))
    if control:
        raise StressError(f"{path}: a .control block without .endc")
    return lines


def _instance(text, where):
    tokens = TOKEN.findall(text)
    positional = []
    index = 0
    while index < len(tokens):
        if index + 1 < len(tokens) and tokens[index + 1] == "=":
            break
        if tokens[index].lower() == "params:":
            break
        if tokens[index] == "=":
            return None
        positional.append(tokens[index])
        index += 1
    if len(positional) < 3 or any(word[0] in "{'\"" for word in positional):
        return None
    name, *nodes, model = positional
    return Instance(name.lower(), [node.lower() for node in nodes], model.lower(), where)


def _subckt_line(text, where):
    words = TOKEN.findall(text)
    ports = []
    for index, word in enumerate(words[2:], start=2):
        if word.lower() == "params:" or (index + 1 < len(words) and words[index + 1] == "="):
            break
        if word == "=":
            raise StressError(f"{where}: cannot read {text!r}")
        ports.append(word.lower())
    if len(words) < 2:
        raise StressError(f"{where}: a .subckt without a name")
    return Scope(words[1].lower(), ports, where, [], [])


def read_netlist(path):
    """The top level and subcircuits of a deck, each as a Scope."""
    top = Scope("", [], str(path), [], [])
    subckts = {}
    globals_ = set()
    current = top

    for text, where in _logical_lines(path):
        words = text.split()
        head = words[0].lower()

        if head == ".subckt":
            if current is not top:
                current.problems.append(f"{where}: a nested .subckt is not read")
                continue
            current = _subckt_line(text, where)
            if current.name in subckts:
                current.problems.append(f"{where}: the subcircuit {current.name} is "
                                        f"defined again, first at {subckts[current.name].where}")
            subckts[current.name] = current
        elif head == ".ends":
            if current is top:
                raise StressError(f"{where}: .ends without .subckt")
            current = top
        elif head == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif head in SETTINGS:
            continue
        elif head[0] == "x":
            instance = _instance(text, where)
            if instance is None:
                current.problems.append(f"{where}: cannot read the instance {text!r}")
            else:
                current.instances.append(instance)
        elif head[0] in PASSIVE:
            continue
        else:
            current.problems.append(f"{where}: the line {text!r} is not read")

    if current is not top:
        raise StressError(f"{current.where}: the subcircuit {current.name} has no .ends")
    return top, subckts, globals_


def devices(path):
    """Every MOS device of a deck, with its nodes named as ngspice names its vectors."""
    top, subckts, globals_ = read_netlist(path)
    found = []

    def node(local, prefix, ports):
        if local in GROUND:
            return "0"
        if local in ports:
            return ports[local]
        if local in globals_ or not prefix:
            return local
        return f"{prefix}.{local}"

    def flatten(scope, prefix, ports, chain):
        if scope.problems:
            raise StressError(scope.problems[0])
        for instance in scope.instances:
            full = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [node(local, prefix, ports) for local in instance.nodes]
            kind = MOS.match(instance.model)
            if kind:
                if len(nodes) != 4:
                    raise StressError(f"{instance.where}: {instance.name} has {len(nodes)} "
                                      "nodes, and a MOS device takes d g s b")
                found.append(Device(full, instance.model, kind.group(1),
                                    dict(zip(TERMINALS, nodes))))
            elif instance.model.startswith(KIT):
                continue
            elif instance.model in subckts:
                child = subckts[instance.model]
                if child.name in chain:
                    raise StressError(f"{instance.where}: {child.name} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise StressError(f"{instance.where}: {instance.name} gives {len(nodes)} "
                                      f"nodes to {child.name}, which has {len(child.ports)} ports")
                flatten(child, full, dict(zip(child.ports, nodes)), (*chain, child.name))
            else:
                raise StressError(f"{instance.where}: no subcircuit {instance.model}")

    flatten(top, "", {}, ())
    if not found:
        raise StressError(f"{path} holds no MOS device")
    return found


# ============================================================================
# Raw file
# ============================================================================

def _vector_name(text):
    name = text.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Time and node voltages of an ngspice raw file of one transient, ASCII or binary."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    with open(path, "rb") as handle:
        lines = iter(enumerate((raw.decode("latin-1") for raw in handle), start=1))
        header = {}
        for number, line in lines:
            if line.strip() == "Variables:":
                break
            if ":" not in line:
                raise StressError(f"{path}:{number}: garbled header line {line.strip()!r}")
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        else:
            raise StressError(f"{path} has no variable list")

        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise StressError(f"{path} lacks its numbers of variables and points") from None
        if header.get("flags", "").split() != ["real"]:
            raise StressError(f"{path} holds flags {header.get('flags')!r}, not real values")
        if count < 2 or points < 1:
            raise StressError(f"{path} holds {count} variables and {points} points")
        if 2 * count * points > path.stat().st_size:
            raise StressError(f"{path} is truncated: too short for {points} points")

        names = []
        kinds = []
        for index in range(count):
            number, line = next(lines, (None, None))
            if line is None:
                raise StressError(f"{path} is truncated in its variable list")
            words = line.split()
            if len(words) < 3 or words[0] != str(index):
                raise StressError(f"{path}:{number}: garbled variable line {line.strip()!r}")
            names.append(_vector_name(words[1]))
            kinds.append(words[2].lower())
        if names[0] != "time" or kinds[0] != "time":
            raise StressError(f"{path} does not start with time, so it is not a transient")
        number, line = next(lines, (None, ""))
        if line.strip() == "Binary:":
            table = _binary_values(path, handle, points, count)
        elif line.strip() == "Values:":
            table = _ascii_values(path, lines, points, count)
        else:
            raise StressError(f"{path}:{number}: expected Values: or Binary:, "
                              f"found {line.strip()!r}")

    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise StressError(f"{path}: the time steps back")

    voltages = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        if index == 0 or kind != "voltage":
            continue
        if name in voltages:
            raise StressError(f"{path} names the node {name} twice")
        voltages[name] = table[:, index]
    return time, voltages


def _binary_values(path, handle, points, count):
    """Little-endian doubles, point by point, exactly as many as declared."""
    data = handle.read()
    expected = 8 * points * count
    if len(data) != expected:
        state = "truncated" if len(data) < expected else "too long"
        raise StressError(f"{path} is {state}: {len(data)} bytes of binary values, where "
                          f"{points} points of {count} variables take {expected}")
    table = numpy.frombuffer(data, dtype="<f8").reshape(points, count)
    bad = numpy.argwhere(~numpy.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise StressError(f"{path}: the value of variable {column} at point {row} is not finite")
    return table


def _ascii_values(path, lines, points, count):
    table = numpy.empty((points, count))
    row, column = 0, 0
    for number, line in lines:
        words = line.split()
        if not words:
            continue
        if row == points:
            raise StressError(f"{path}:{number}: more points than the {points} declared")
        if column == 0:
            if len(words) != 2 or words[0] != str(row):
                raise StressError(f"{path}:{number}: expected point {row}, "
                                  f"found {line.strip()!r}")
            words = words[1:]
        elif len(words) != 1:
            raise StressError(f"{path}:{number}: garbled value line {line.strip()!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise StressError(f"{path}:{number}: cannot read {words[0]!r}") from None
        if not math.isfinite(value):
            raise StressError(f"{path}:{number}: the value {words[0]} is not finite")
        table[row, column] = value
        column += 1
        if column == count:
            row, column = row + 1, 0

    if row != points or column:
        raise StressError(f"{path} is truncated: {row} of {points} points")

    # A cut inside the last number can still read, as 1.2e-0 for 1.2e-07,
    # so a file whose last line has no newline is taken as truncated.
    with open(path, "rb") as handle:
        handle.seek(-1, 2)
        if handle.read(1) != b"\n":
            raise StressError(f"{path} is truncated inside its last line")
    return table


# ============================================================================
# Stress
# ============================================================================

@dataclass(frozen=True)
class Worst:
    """The worst voltage of one kind: its device, terminal pair, nodes and time."""
    value: float
    device: str
    first: str
    second: str
    first_node: str
    second_node: str
    time: float

    def describe(self):
        return (f"{self.value:.4f} V from {NAMES[self.first]} to {NAMES[self.second]} "
                f"of {self.device} ({self.first_node} to {self.second_node}) "
                f"at {self.time * 1e9:.3f} ns")


@dataclass(frozen=True)
class Report:
    gate: Worst
    drain: Worst
    junction: Worst
    count: int

    @property
    def figures(self):
        """The figures of the stress rows; a reverse-biased junction gives 0."""
        return {
            "stress_gate_v":  self.gate.value,
            "stress_drain_v": self.drain.value,
            "junction_fwd_v": max(self.junction.value, 0.0),
        }

    def lines(self):
        if self.junction.value > 0:
            junction = f"largest junction forward bias {self.junction.describe()}"
        else:
            junction = ("no junction is forward biased, and the closest is "
                        f"{self.junction.describe()}")
        return [
            f"largest gate voltage {self.gate.describe()}",
            f"largest drain-to-source voltage {self.drain.describe()}",
            junction,
        ]


def over_limits(report):
    """Names of the figures above their limits."""
    return [name for name, value in report.figures.items() if value > LIMITS[name]]


def _largest(candidates, time):
    """The first candidate with the largest value, each given as (values, *labels)."""
    best = None
    for values, *labels in candidates:
        index = int(numpy.argmax(values))
        if best is None or values[index] > best[0]:
            best = (float(values[index]), *labels, float(time[index]))
    return Worst(*best)


def measure(deck, raw):
    """Worst stress of every MOS device of a deck over the waveforms of a raw file."""
    found = devices(deck)
    time, voltages = read_raw(raw)

    wanted = sorted({node for device in found for node in device.nodes.values()} - {"0"})
    missing = [node for node in wanted if node not in voltages]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise StressError(f"{raw} lacks {len(missing)} nodes of the netlist: {shown}")
    zero = numpy.zeros_like(time)

    def wave(node):
        return zero if node == "0" else voltages[node]

    gate, drain, junction = [], [], []
    for device in found:
        nodes = device.nodes
        volts = {terminal: wave(nodes[terminal]) for terminal in TERMINALS}

        def pair(first, second, values):
            return (values, device.name, first, second, nodes[first], nodes[second])

        for other in ("s", "d", "b"):
            gate.append(pair("g", other, numpy.abs(volts["g"] - volts[other])))
        drain.append(pair("d", "s", numpy.abs(volts["d"] - volts["s"])))
        for side in ("s", "d"):
            if device.kind == "n":
                junction.append(pair("b", side, volts["b"] - volts[side]))
            else:
                junction.append(pair(side, "b", volts[side] - volts["b"]))

    return Report(_largest(gate, time), _largest(drain, time), _largest(junction, time),
                  len(found))


def combine(reports):
    """The worst of each figure over several transients of one deck."""
    if not reports:
        raise StressError("no transient to judge")
    return Report(max((report.gate for report in reports), key=lambda worst: worst.value),
                  max((report.drain for report in reports), key=lambda worst: worst.value),
                  max((report.junction for report in reports), key=lambda worst: worst.value),
                  max(report.count for report in reports))


def raw_files(folder):
    """stress.raw, or else every stress_NAME.raw that a deck of several transients wrote."""
    folder = Path(folder)
    if (folder / RAW).is_file():
        return [folder / RAW]
    found = sorted(folder.glob("stress_*.raw"))
    if not found:
        raise StressError(f"{folder} holds no raw file ({RAW} or stress_*.raw)")
    return found


def measure_folder(folder):
    """Stress of the run in a folder that holds run.sp and its raw files."""
    folder = Path(folder)
    return combine([measure(folder / DECK, raw) for raw in raw_files(folder)])

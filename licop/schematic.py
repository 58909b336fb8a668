# ----------------------------------------------------------------------------
# schematic.py   device sizes from a cell's SPICE schematic
# ----------------------------------------------------------------------------
"""Reads one subcircuit of cells/NAME.spice, so layouts take their sizes from it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from licop import tech

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


class SchematicError(ValueError):
    """A schematic that cannot be read or lacks what a generator needs."""


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def size(self, key):
        if key not in self.params:
            raise SchematicError(f"device {self.name} has no {key}")
        return self.params[key]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: Path = None

    @property
    def source(self):
        """The schematic's file, relative to the project where it lies inside it."""
        if self.path is None:
            return f"subcircuit {self.name}"
        try:
            return str(Path(self.path).resolve().relative_to(ROOT))
        except ValueError:
            return str(self.path)

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SchematicError(f"subcircuit {self.name} has no device {name}")


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SchematicError(f"cannot read the number {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SchematicError(f"cannot read the number {text!r}") from None
    return value * scale[match.group(2)] if match.group(2) else value


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def parse(text, name):
    """Return subcircuit name from SPICE text."""
    found = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and found is not None:
            raise SchematicError(f"subcircuit {name} has no .ends before {words[1]}")
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = words[2:]
            twice = sorted({port for port in ports if ports.count(port) > 1})
            if twice:
                raise SchematicError(f"subcircuit {name} names the port "
                                     f"{', '.join(twice)} more than once")
            found = Subckt(words[1], ports)
        elif head == ".ends" and found is not None:
            return found
        elif found is not None and head[0] in "xr":
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = _number(value)
                else:
                    positional.append(word)
            if len(positional) < 2:
                raise SchematicError(f"cannot read the instance line {line!r}")
            found.devices.append(Device(words[0], positional[:-1], positional[-1], params))
    if found is None:
        raise SchematicError(f"no subcircuit {name} in the schematic")
    raise SchematicError(f"subcircuit {name} has no .ends")


def load(name, folder=None):
    """Read cells/NAME.spice and return its subcircuit NAME."""
    path = Path(folder or CELLS) / f"{name}.spice"
    if not path.exists():
        raise SchematicError(f"no schematic {path}")
    cell = parse(path.read_text(), name)
    cell.path = path
    return cell


def mos_devices(subckt):
    """Every transistor of a subcircuit, each with a model that licop draws."""
    found = []
    for device in subckt.devices:
        if device.model in tech.DEVICES:
            found.append(device)
        elif "fet" in device.model:
            tech.device(device.model)
    return found

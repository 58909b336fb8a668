# ----------------------------------------------------------------------------
# kinds.py   every primitive cell by kind and size
# ----------------------------------------------------------------------------
"""The primitive cells that a designer can draw at a size of their own.

Each kind names its size parameters, its ports in order and the port that
its ring ties (the net that variants of a sweep share). Sizes are in um,
and nf is a finger count.
"""

import math
from dataclasses import dataclass

from licop.draw import DrawError
from licop.primitives import fingers, guard_ring, moscap, photodiode, series_pair, strap

NFET   = "sky130_fd_pr__nfet_g5v0d10v5"
PFET   = "sky130_fd_pr__pfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
MODELS = {"nfet": NFET, "pfet": PFET, "native": NATIVE}


@dataclass(frozen=True)
class Kind:
    params: tuple       # size parameters, in the order of a sweep entry
    ports: tuple        # port names in order
    shared: str         # the ring's net, or None
    make: object        # (layout, name, size, ports) -> canvas
    models: int = 0     # devices whose model a size may name


def _nfet(size, key="model"):
    return MODELS[size.get(key, "nfet")]


def _pair(size):
    first = (_nfet(size), size["w"], size["l"])
    second = (_nfet(size, "model2"), size["w2"], size["l2"])
    return first, second


KINDS = {
    "moscap": Kind(
        ("w", "l"), ("TOP", "BOT"), "BOT",
        lambda layout, name, size, ports: moscap.moscap(
            layout, name, size["w"], size["l"], top=ports[0], bottom=ports[1],
            device=_nfet(size)), models=1),
    "cap_pair": Kind(
        ("w", "l"), ("C1", "C2", "VSS"), "VSS",
        lambda layout, name, size, ports: moscap.cap_pair(
            layout, name, size["w"], size["l"], nets=tuple(ports), device=_nfet(size)),
        models=1),
    "switch_pair": Kind(
        ("w", "l"), ("A", "GA", "COM", "GB", "B", "VSS"), "VSS",
        lambda layout, name, size, ports: series_pair.matched_cell(
            layout, name, (_nfet(size), size["w"], size["l"]),
            (_nfet(size), size["w"], size["l"]), tuple(ports[:5]), body=ports[5]), models=1),
    "series_pair": Kind(
        ("w", "l", "w2", "l2"), ("A", "GA", "COM", "GB", "B", "VSS"), "VSS",
        lambda layout, name, size, ports: series_pair.cell(
            layout, name, *_pair(size), tuple(ports[:5]), body=ports[5]), models=2),
    "sf_stack": Kind(
        ("w", "l", "w2", "l2"), ("VDD", "G", "X", "GB", "VSS"), "VSS",
        lambda layout, name, size, ports: series_pair.cell(
            layout, name, *_pair(size), tuple(ports), body=ports[4], tie=ports[4]),
        models=2),
    "fingers_n": Kind(
        ("w", "l", "nf"), ("D", "G", "VSS"), "VSS",
        lambda layout, name, size, ports: fingers.fingers(
            layout, name, NFET, size["w"], size["l"], size["nf"], nets=tuple(ports[:2]),
            tie=ports[2])),
    "fingers_p": Kind(
        ("w", "l", "nf"), ("D", "G", "VDD"), "VDD",
        lambda layout, name, size, ports: fingers.fingers(
            layout, name, PFET, size["w"], size["l"], size["nf"], nets=tuple(ports[:2]),
            tie=ports[2])),
    "nmos": Kind(
        ("w", "l"), ("D", "G", "S", "VSS"), "VSS",
        lambda layout, name, size, ports: guard_ring.guarded_nmos(
            layout, name, _nfet(size), size["w"], size["l"], tuple(ports[:3]),
            body=ports[3]), models=1),
    "photodiode": Kind(
        ("w", "l"), ("PD", "VSS"), "VSS",
        lambda layout, name, size, ports: photodiode.cell(
            layout, name, size["w"], size["l"], nets=tuple(ports))),
    "strap": Kind(
        ("w", "l"), ("A1", "A2", "B1", "B2"), None,
        lambda layout, name, size, ports: strap.strap(
            layout, name, size["l"], size["w"], strap.GAP, joined=False, nets=tuple(ports))),
}

def kind(name):
    if name not in KINDS:
        raise DrawError(f"no primitive kind {name!r}; licop draws {', '.join(sorted(KINDS))}")
    return KINDS[name]


def size_of(kind_name, values):
    """A size dict from a sweep entry: the kind's parameters in order, then
    optional model names (model, model2)."""
    found = kind(kind_name)
    if isinstance(values, dict):
        size = dict(values)
    else:
        values = list(values)
        count = len(found.params)
        if len(values) < count:
            raise DrawError(f"a {kind_name} size needs {', '.join(found.params)}, "
                            f"got {values!r}")
        size = dict(zip(found.params, values[:count]))
        for key, value in zip(("model", "model2"), values[count:]):
            size[key] = value
    missing = [key for key in found.params if key not in size]
    if missing:
        raise DrawError(f"a {kind_name} size lacks {', '.join(missing)}")
    for key, value in size.items():
        if key in ("model", "model2")[found.models:]:
            raise DrawError(f"a {kind_name} takes no {key}")
        if key.startswith("model"):
            if value not in MODELS:
                raise DrawError(f"{key} = {value!r} must be one of {', '.join(MODELS)}")
        elif key == "nf":
            if not isinstance(value, int) or isinstance(value, bool):
                raise DrawError(f"nf = {value!r} must be a whole number of fingers")
        elif key in found.params:
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not math.isfinite(value):
                raise DrawError(f"{key} = {value!r} must be a number in um")
            size[key] = float(value)
        else:
            raise DrawError(f"a {kind_name} size has no parameter {key}")
    return size


def label(kind_name, size):
    """Short text of a size, for reports."""
    found = kind(kind_name)
    text = " ".join(f"{key}={size[key]:g}" for key in found.params)
    models = [size[key] for key in ("model", "model2") if key in size]
    return text + (" " + " ".join(models) if models else "")


def draw(layout, name, kind_name, size, ports=None):
    """One cell of a kind at a size; the canvas carries its circuit."""
    found = kind(kind_name)
    size = size_of(kind_name, size)
    ports = tuple(ports or found.ports)
    if len(ports) != len(found.ports):
        raise DrawError(f"a {kind_name} has the ports {' '.join(found.ports)}, got {ports!r}")
    return found.make(layout, name, size, ports)

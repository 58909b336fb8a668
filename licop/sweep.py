# ----------------------------------------------------------------------------
# sweep.py   primitive cells at every listed size
# ----------------------------------------------------------------------------
"""Sweep cells: the variants of one primitive kind side by side.

Each variant is the kind's own cell at one size, with its ports numbered
(TOP_3) so that every variant keeps its own pins. The rings sit on one
baseline and a met1 rail along it joins them, so the ring net is one net
and the substrate shorts no two ports. The schematic of a sweep cell is
the netlist that the generators measure from the drawn variants.
"""

import argparse
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from licop import build, draw, netlist
from licop.draw import DrawError
from licop.primitives import kinds

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "primitive_sizes.toml"

# between the boxes of neighbouring variants, clear of nwell.2a
GAP = 2.0
PREFIX = "prim_sweep_"


def cell_name(kind_name):
    return f"{PREFIX}{kind_name}"


def config_text(cells, layout="build/gds/{cell}.gds", schematic="cells/{cell}.spice"):
    """A signoff configuration of drawn cells with no specification, for
    signoff run --only drc,lvs,pex in a throw-away project."""
    names = ", ".join(f'"{cell}"' for cell in cells)
    return (f'kind = "analog"\nkit  = "sky130"\n\n[library]\ncells     = [{names}]\n'
            f'layout    = "{layout}"\nschematic = "{schematic}"\n')


# ============================================================================
# Size list
# ============================================================================

def load(path=SIZES):
    """Sizes of every kind, as {kind: [size]}; each size is checked, not drawn."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise DrawError(f"cannot read the size list {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f"{path} is not TOML: {error}") from None
    found = {}
    for kind_name, entry in table.items():
        kinds.kind(kind_name)
        if not isinstance(entry, dict) or not isinstance(entry.get("sizes"), list):
            raise DrawError(f"{path}: [{kind_name}] needs a list named sizes")
        unknown = set(entry) - {"sizes", "refused"}
        if unknown:
            raise DrawError(f"{path}: [{kind_name}] has unknown keys {', '.join(sorted(unknown))}")
        sizes = [kinds.size_of(kind_name, values) for values in entry["sizes"]]
        if not sizes:
            raise DrawError(f"{path}: [{kind_name}] lists no sizes")
        found[kind_name] = sizes
    if not found:
        raise DrawError(f"{path} lists no primitive kind")
    return found


def refused(path=SIZES):
    """Sizes that the generators must refuse, as {kind: [raw entry]}."""
    table = tomllib.loads(Path(path).read_text())
    return {kind_name: entry.get("refused", []) for kind_name, entry in table.items()}


# ============================================================================
# Sweep cell
# ============================================================================

def _renamed(node, index, shared):
    return node if node is None or node == shared else f"{node}_{index}"


def _shifted(box, dx, dy):
    return (round(box[0] + dx, 6), round(box[1] + dy, 6), round(box[2] + dx, 6),
            round(box[3] + dy, 6))


def sweep_cell(layout, kind_name, sizes, name=None):
    """Draw every size of a kind into one cell; the canvas carries its circuit."""
    found = kinds.kind(kind_name)
    name = name or cell_name(kind_name)
    if not sizes:
        raise DrawError(f"{name}: no sizes to draw")
    shared = found.shared
    canvas = draw.Canvas(layout, name)
    ports, devices = [], []
    substrate = well = None
    x = 0.0
    rail = None
    for index, size in enumerate(sizes, start=1):
        variant_name = f"{name}_{index}"
        names = [_renamed(port, index, shared) for port in found.ports]
        try:
            variant = kinds.draw(layout, variant_name, kind_name, size, names)
            build.clean(variant)
        except DrawError as error:
            raise DrawError(f"{name} size {index} ({kinds.label(kind_name, size)}): "
                            f"{error}") from None

        pins = build._pins(variant)
        box = variant.bbox()
        if shared is not None:
            ring = [pin for metal, net, pin in pins if net == shared and metal == "met1"]
            if not ring:
                raise DrawError(f"{variant_name} has no met1 pin for {shared}")
            base = draw.snap((ring[0][1] + ring[0][3]) / 2)
            band = ring[0]
        else:
            base, band = box[1], None
        dx, dy = draw.snap(x - box[0]), -base
        canvas.place(variant, dx, dy)
        for metal, net, pin in pins:
            if net != shared:
                canvas.pin(metal, net, *_shifted(pin, dx, dy))
        if band is not None:
            shifted = _shifted(band, dx, dy)
            rail = shifted if rail is None else (rail[0], min(rail[1], shifted[1]),
                                                 shifted[2], max(rail[3], shifted[3]))

        circuit = variant.circuit
        ports += [port for port in circuit.ports if port != shared]
        for device in circuit.devices:
            devices.append(replace(
                device, name=f"{device.name}_{index}", box=_shifted(device.box, dx, dy),
                terminals=tuple(_shifted(terminal, dx, dy) for terminal in device.terminals)))
        substrate = substrate or circuit.substrate
        well = well or circuit.well
        x = round(dx + box[2] + GAP, 6)

    if rail is not None:
        canvas.box("met1", *rail)
        canvas.pin("met1", shared, *rail)
        ports.append(shared)
    canvas.circuit = netlist.Circuit(ports, devices, substrate=substrate, well=well)
    return canvas


def build_all(gds, netlists, path=SIZES, only=None):
    """Write every sweep cell's GDS and netlist; returns {cell: size count}."""
    counts = {}
    for kind_name, sizes in load(path).items():
        if only and kind_name not in only:
            continue
        name = cell_name(kind_name)
        layout = draw.new_layout()
        canvas = sweep_cell(layout, kind_name, sizes, name)
        Path(gds).mkdir(parents=True, exist_ok=True)
        draw.write(canvas, Path(gds) / f"{name}.gds")
        netlist.write(name, canvas, Path(netlists) / f"{name}.spice")
        counts[name] = len(sizes)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the primitive sweep cells.")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/sweep")
    parser.add_argument("kinds", nargs="*", help="kinds to build (default: all listed)")
    args = parser.parse_args(argv)
    try:
        counts = build_all(args.gds, args.netlists, args.sizes, set(args.kinds) or None)
    except (DrawError, netlist.NetlistError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}: {count} sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

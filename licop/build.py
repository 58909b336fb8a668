# ----------------------------------------------------------------------------
# build.py   GDS of every cell instance
# ----------------------------------------------------------------------------
"""Builds the GDS of every cell that licop signs off, sizes from cells/."""

import argparse
import sys
from pathlib import Path

from licop import draw, schematic
from licop.primitives import fingers, guard_ring, moscap, sf_stack, strap, switch_pair

# gap between the strap chains of two rail groups
STRAP_GAP = 0.5


def _size(device):
    """Model, w and l of a single-finger device; nf and mult must be 1."""
    for key in ("nf", "mult", "m"):
        if device.params.get(key, 1) != 1:
            raise schematic.SchematicError(
                f"device {device.name} has {key}={device.params[key]:g}; "
                "this generator draws one finger of each device line")
    return device.model, device.size("w"), device.size("l")


def _ports(cell, count):
    if len(cell.ports) != count:
        raise schematic.SchematicError(
            f"{cell.name} needs {count} ports, its schematic has {len(cell.ports)}")
    return cell.ports


def build_moscap(layout, name):
    cell = schematic.load(name)
    model, w, l = _size(cell.device("XM1"))
    top, bottom = _ports(cell, 2)
    return moscap.moscap(layout, name, w, l, top=top, bottom=bottom, device=model)


def build_switch_pair(layout, name):
    cell = schematic.load(name)
    first, second = cell.device("XRST"), cell.device("XTG")
    if _size(first) != _size(second):
        raise schematic.SchematicError(f"{name}: XRST and XTG must be identical")
    ports = _ports(cell, 6)
    return switch_pair.switch_pair(layout, name, *_size(first), nets=tuple(ports[:5]),
                                   body=ports[5])


def build_sf_stack(layout, name):
    cell = schematic.load(name)
    ports = _ports(cell, 5)
    return sf_stack.sf_stack(layout, name, _size(cell.device("XSF1")), _size(cell.device("XPC")),
                             nets=tuple(ports[:4]), body=ports[4])


def build_fingers(layout, name):
    cell = schematic.load(name)
    active = [device for device in cell.devices if device.name.upper().startswith("XM")]
    if not active:
        raise schematic.SchematicError(f"{name}: no finger devices (XM...) in the schematic")
    sizes = {_size(device) for device in active}
    if len(sizes) != 1:
        raise schematic.SchematicError(f"{name}: the fingers differ in size")
    drain, gate, tie = _ports(cell, 3)
    return fingers.fingers(layout, name, *sizes.pop(), nf=len(active), nets=(drain, gate),
                           tie=tie)


def build_guard_ring(layout, name):
    cell = schematic.load(name)
    ports = _ports(cell, 4)
    return guard_ring.guarded_nmos(layout, name, *_size(cell.device("XM1")),
                                   nets=tuple(ports[:3]), body=ports[3])


def build_strap(layout, name):
    cell = schematic.load(name)
    segments = [device for device in cell.devices if device.model == strap.DEVICE]
    if len(segments) != 2 or segments[0].params != segments[1].params:
        raise schematic.SchematicError(f"{name}: a strap holds two identical segments")
    width = segments[0].size("w")
    length = segments[0].size("l") + 2 * strap.PAD
    return strap.strap(layout, name, round(length, 6), width, STRAP_GAP,
                       joined=len(cell.ports) == 3, nets=tuple(cell.ports))


BUILDERS = {
    "prim_moscap":       build_moscap,
    "prim_switch_pair":  build_switch_pair,
    "prim_sf_stack":     build_sf_stack,
    "prim_fingers_n":    build_fingers,
    "prim_fingers_p":    build_fingers,
    "prim_guard_ring":   build_guard_ring,
    "prim_strap_split":  build_strap,
    "prim_strap_joined": build_strap,
}


def build(name, folder):
    layout = draw.new_layout()
    canvas = BUILDERS[name](layout, name)
    for layer in ("nsdm", "psdm", "tap", "li", "met1", "poly", "diff"):
        canvas.merge_layer(layer)
    for layer, gap in (("npc", 0.27), ("hvi", 0.7), ("hvntm", 0.7), ("nwell", 1.27)):
        canvas.close_gaps(layer, gap)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.write(canvas, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or sorted(BUILDERS)
    unknown = [name for name in names if name not in BUILDERS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")
    for name in names:
        print(build(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

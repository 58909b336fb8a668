# ----------------------------------------------------------------------------
# build.py   GDS of every cell instance
# ----------------------------------------------------------------------------
"""Builds the GDS of every cell that licop signs off, sizes from cells/."""

import argparse
import math
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

from licop import draw, schematic, tech
from licop.blocks import pixel, pump, rowdriver
from licop.primitives import (fingers, guard_ring, mimcap, moscap, mos, photodiode,
                              polyres, series_pair, strap)

class BuildError(ValueError):
    """A cell that licop cannot build."""


@contextmanager
def _naming(cell, device):
    """Put the device and its schematic in front of any refusal."""
    try:
        yield
    except (draw.DrawError, schematic.SchematicError) as error:
        raise type(error)(f"{device} in {cell.source}: {error}") from None
    except ValueError as error:
        raise BuildError(f"{device} in {cell.source}: {error}") from None


def _size(cell, name):
    """Model, w and l of one single-finger device of a schematic."""
    device = cell.device(name)
    with _naming(cell, device.name):
        for key in ("nf", "mult", "m"):
            if device.params.get(key, 1) != 1:
                raise schematic.SchematicError(
                    f"{key}={device.params[key]:g}; this generator draws one finger of each "
                    "device line")
        model, w, l = device.model, device.size("w"), device.size("l")
        mos.check_size(model, w, l)
    return model, w, l


def _ports(cell, count):
    if len(cell.ports) != count:
        raise schematic.SchematicError(
            f"{cell.name} needs {count} ports, its schematic has {len(cell.ports)}")
    return cell.ports


def build_moscap(layout, name, folder=None):
    cell = schematic.load(name, folder)
    model, w, l = _size(cell, "XM1")
    top, bottom = _ports(cell, 2)
    return moscap.moscap(layout, name, w, l, top=top, bottom=bottom, device=model)


def build_mimcap(layout, name, folder=None):
    cell = schematic.load(name, folder)
    device = cell.device("XC1")
    with _naming(cell, device.name):
        return mimcap.mimcap(layout, name, device.size("w"), device.size("l"),
                             nets=tuple(_ports(cell, 2)), device=device.model)


def build_switch_pair(layout, name, folder=None):
    cell = schematic.load(name, folder)
    first, second = _size(cell, "XRST"), _size(cell, "XTG")
    if first != second:
        raise schematic.SchematicError(f"{name}: XRST and XTG must be identical")
    ports = _ports(cell, 6)
    return series_pair.matched_cell(layout, name, first, second, nets=tuple(ports[:5]),
                                    body=ports[5], names=("XRST", "XTG"))


def build_sf_stack(layout, name, folder=None):
    cell = schematic.load(name, folder)
    ports = _ports(cell, 5)
    return series_pair.cell(layout, name, _size(cell, "XSF1"), _size(cell, "XPC"),
                            nets=tuple(ports), body=ports[4], tie=ports[4],
                            names=("XSF1", "XPC"))


def build_series_pair(layout, name, folder=None):
    cell = schematic.load(name, folder)
    ports = _ports(cell, 6)
    return series_pair.cell(layout, name, _size(cell, "XS1"), _size(cell, "XS2"),
                            nets=tuple(ports[:5]), body=ports[5], names=("XS1", "XS2"))


def build_cap_pair(layout, name, folder=None):
    cell = schematic.load(name, folder)
    first, second = _size(cell, "XC1"), _size(cell, "XC2")
    if first != second:
        raise schematic.SchematicError(f"{name}: XC1 and XC2 must be identical")
    model, w, l = first
    return moscap.cap_pair(layout, name, w, l, nets=tuple(_ports(cell, 3)), device=model)


def island(area, perimeter):
    """Width and height, width the larger, of a rectangle of this area and perimeter."""
    half = perimeter / 2
    discriminant = half * half - 4 * area
    if area <= 0 or discriminant < -1e-9:
        raise schematic.SchematicError(
            f"no rectangle has an area of {area} um2 and a perimeter of {perimeter} um")
    root = math.sqrt(max(discriminant, 0.0))
    width, height = round((half + root) / 2, 6), round((half - root) / 2, 6)
    for value in (width, height):
        if abs(draw.snap(value) - value) > 1e-6:
            raise schematic.SchematicError(
                f"area {area} um2 and perimeter {perimeter} um give a side of {value:.4f} um, "
                f"off the {tech.GRID} um grid")
    return draw.snap(width), draw.snap(height)


def _photodiode(cell, anode, cathode):
    """The cell's XD1, checked for the kit's diode and its direction."""
    diode = cell.device("XD1")
    if diode.model != photodiode.DEVICE:
        raise schematic.SchematicError(f"{cell.name}: XD1 must be {photodiode.DEVICE}, "
                                       f"got {diode.model}")
    if diode.nodes != [anode, cathode]:
        raise schematic.SchematicError(f"{cell.name}: XD1 must run from {anode} to {cathode}")
    return diode


def build_photodiode(layout, name, folder=None):
    cell = schematic.load(name, folder)
    cathode, anode = _ports(cell, 2)
    diode = _photodiode(cell, anode, cathode)
    with _naming(cell, diode.name):
        width, height = island(diode.size("area"), diode.size("perim"))
        return photodiode.cell(layout, name, width, height, nets=(cathode, anode))


def build_fingers(layout, name, folder=None):
    cell = schematic.load(name, folder)
    active = [device for device in cell.devices if device.name.upper().startswith("XM")]
    if not active:
        raise schematic.SchematicError(f"{name}: no finger devices (XM...) in the schematic")
    sizes = {_size(cell, device.name) for device in active}
    if len(sizes) != 1:
        raise schematic.SchematicError(f"{name}: the fingers differ in size")
    drain, gate, tie = _ports(cell, 3)
    return fingers.fingers(layout, name, *sizes.pop(), nf=len(active), nets=(drain, gate),
                           tie=tie)


def build_guard_ring(layout, name, folder=None):
    cell = schematic.load(name, folder)
    ports = _ports(cell, 4)
    return guard_ring.guarded_nmos(layout, name, *_size(cell, "XM1"),
                                   nets=tuple(ports[:3]), body=ports[3])


def build_strap(layout, name, folder=None):
    cell = schematic.load(name, folder)
    segments = [device for device in cell.devices if device.model == strap.DEVICE]
    if len(segments) != 2 or segments[0].params != segments[1].params:
        raise schematic.SchematicError(f"{name}: a strap holds two identical segments")
    with _naming(cell, segments[0].name):
        width = segments[0].size("w")
        length = segments[0].size("l") + 2 * strap.PAD
        return strap.strap(layout, name, round(length, 6), width, strap.GAP,
                           joined=len(cell.ports) == 3, nets=tuple(cell.ports))


def build_polyres(layout, name, folder=None):
    """A resistor chain whose segments follow one another from the first port to the second."""
    cell = schematic.load(name, folder)
    first, last, body = _ports(cell, 3)
    segments = [device for device in cell.devices if device.name.upper().startswith("XR")]
    if not segments:
        raise schematic.SchematicError(f"{name}: no resistor segments (XR...) in the schematic")
    lengths = []
    for index, device in enumerate(segments):
        with _naming(cell, device.name):
            if device.name.upper() != f"XR{index}":
                raise schematic.SchematicError(f"segment {index} must be named XR{index}")
            extra = sorted(set(device.params) - {"l"})
            if extra:
                raise schematic.SchematicError(f"{', '.join(extra)} given; a segment takes l only")
            if len(device.nodes) != 3 or device.nodes[2] != body:
                raise schematic.SchematicError(f"its third node must be the body {body}")
            polyres.check_device(device.model)
            polyres.check_length(device.size("l"))
            lengths.append(device.size("l"))
    chain = [segments[0].nodes[0]] + [device.nodes[1] for device in segments]
    for before, after in zip(segments, segments[1:]):
        if after.nodes[0] != before.nodes[1]:
            raise schematic.SchematicError(f"{name}: {after.name} does not start where "
                                           f"{before.name} ends")
    if chain[0] != first or chain[-1] != last:
        raise schematic.SchematicError(f"{name}: the chain must run from {first} to {last}")
    return polyres.polyres(layout, name, lengths, nets=(first, last), body=body)


# pixel roles and their schematic devices
PIXEL_DEVICES = {"RST": "XRST", "TG": "XTG", "SF1": "XSF1", "PC": "XPC", "S1": "XS1",
                 "S2": "XS2", "SF2": "XSF2", "SEL": "XSEL", "C1": "XC1", "C2": "XC2",
                 "CFD": "XCFD"}


def build_pixel(layout, name, folder=None):
    cell = schematic.load(name, folder)
    ports = _ports(cell, len(pixel.PORTS))
    sizes = {role: _size(cell, device) for role, device in PIXEL_DEVICES.items()}
    diode = _photodiode(cell, ports[pixel.PORTS.index("VSS")], ports[pixel.PORTS.index("PD")])
    return pixel.pixel(layout, name, sizes, (diode.size("area"), diode.size("perim")),
                       ports=ports)


def _pins(canvas):
    """Port pins of a cell: (metal, net, box) for every pin shape with its label."""
    found = []
    for metal in tech.METALS:
        if f"{metal}_pin" not in tech.LAYERS:
            continue
        texts = [(shape.text.string, shape.text.x * draw.DBU, shape.text.y * draw.DBU)
                 for shape in canvas.cell.shapes(canvas.layer(f"{metal}_label")).each()
                 if shape.is_text()]
        for shape in canvas.cell.shapes(canvas.layer(f"{metal}_pin")).each():
            box = shape.bbox()
            x1, y1, x2, y2 = (box.left * draw.DBU, box.bottom * draw.DBU,
                              box.right * draw.DBU, box.top * draw.DBU)
            nets = [text for text, x, y in texts if x1 <= x <= x2 and y1 <= y <= y2]
            if len(nets) != 1:
                raise draw.DrawError(f"{canvas.name}: the {metal} pin at ({x1:g}, {y1:g}) "
                                     f"holds {len(nets)} labels")
            found.append((metal, nets[0], (x1, y1, x2, y2)))
    return found


def build_pixel_array(layout, name, folder=None):
    """Two by two pixels at the abutment step, each line labelled once per row or column."""
    cell = schematic.load(name, folder)
    ports = set(cell.ports)
    single = build_pixel(layout, "pixel8t", folder)
    pitch = pixel.step(min(pixel.box_limit()))
    rows = {"RST", "TG", "PC", "S1", "S2", "SEL", "VDD"}
    canvas = draw.Canvas(layout, name)
    labelled = set()
    for column in range(2):
        for row in range(2):
            x, y = round(column * pitch, 6), round(row * pitch, 6)
            canvas.place(single, x, y)
            for metal, net, box in _pins(single):
                if net == "PD":
                    continue
                label = f"{net}{row}" if net in rows else f"{net}{column}" if net == "COL" else net
                if label not in ports:
                    raise schematic.SchematicError(f"{name} has no port {label}")
                if label not in labelled:
                    canvas.pin(metal, label, box[0] + x, box[1] + y, box[2] + x, box[3] + y)
                    labelled.add(label)
    missing = ports - labelled
    if missing:
        raise schematic.SchematicError(f"{name}: no pin for {', '.join(sorted(missing))}")
    return canvas


def build_rowdrv_row(layout, name, folder=None):
    ports, devices = rowdriver.row_devices(folder)
    return rowdriver.draw_row(layout, name, ports, devices, rowdriver.rail_widths(folder),
                              rowdriver.pitch())


def build_rowdrv_column(layout, name, folder=None):
    """16 rows with the strap chains and bridges of the column schematic."""
    plan = rowdriver.read_column(name, folder)
    ports, devices = rowdriver.row_devices(folder)
    row = rowdriver.draw_row(layout, rowdriver.ROW, ports, devices, plan.widths(), plan.pitch)
    clean(row)
    return rowdriver.draw_column(layout, name, plan, row, _pins(row))


def build_pump(layout, name, folder=None):
    return pump.draw_pump(layout, pump.read(folder), name)


BUILDERS = {
    "prim_moscap":       build_moscap,
    "prim_mimcap":       build_mimcap,
    "prim_cap_pair":     build_cap_pair,
    "prim_switch_pair":  build_switch_pair,
    "prim_sf_stack":     build_sf_stack,
    "prim_series_pair":  build_series_pair,
    "prim_photodiode":   build_photodiode,
    "prim_fingers_n":    build_fingers,
    "prim_fingers_p":    build_fingers,
    "prim_guard_ring":   build_guard_ring,
    "prim_strap_split":  build_strap,
    "prim_strap_joined": build_strap,
    "prim_polyres":      build_polyres,
    "pixel8t":           build_pixel,
    "pixel8t_array":     build_pixel_array,
    "rowdrv_row":        build_rowdrv_row,
    "rowdrv16_shared":   build_rowdrv_column,
    "rowdrv16_split":    build_rowdrv_column,
    "pump_boost":        build_pump,
}


# ============================================================================
# Clean-up of a whole block
# ============================================================================

def _grown(canvas, first, second, by=0.0):
    """Shapes on both layers, grown by a clearance."""
    region = (canvas.region(first) & canvas.region(second)).merged()
    return region.sized(draw.on_grid(draw.snap_up(by), "clearance")) if by else region


def _units(value):
    return draw.on_grid(value, "rule")


def lvtn_problems(canvas):
    """LVTN rules that a cell breaks, read through its hierarchy."""
    lvtn = canvas.region("lvtn").merged()
    if lvtn.is_empty():
        return []
    diff, poly = canvas.region("diff").merged(), canvas.region("poly").merged()
    gates = (diff & poly).merged()
    native = gates.inside(lvtn)
    other = gates.outside(lvtn)
    # S/D edges of the other gates, where lvtn.3b applies
    source_drain = other.edges() & (diff - poly).edges()
    checks = [
        ("lvtn.1a", lvtn.width_check(_units(tech.rule("lvtn.width")))),
        ("lvtn.2", lvtn.space_check(_units(tech.rule("lvtn.space")))),
        ("lvtn.3a", lvtn.separation_check(other, _units(tech.rule("lvtn.gate_space")))),
        ("lvtn.3b", lvtn.edges().separation_check(
            source_drain, _units(tech.rule("lvtn.gate_space_sd")), False, db.Metrics.Projection)),
        ("lvtn.4b", lvtn.enclosing_check(native, _units(tech.rule("lvtn.gate_enclosure")))),
    ]
    problems = []
    for name, found in checks:
        for pair in found.each():
            box = pair.bbox()
            problems.append(f"{name} at ({box.center().x * draw.DBU:g}, "
                            f"{box.center().y * draw.DBU:g}) um")
    partial = gates - native - other
    for piece in partial.each():
        box = piece.bbox()
        problems.append(f"gate at ({box.center().x * draw.DBU:g}, "
                        f"{box.center().y * draw.DBU:g}) um is partly under LVTN")
    least = tech.rule("lvtn.min_area") / draw.DBU ** 2
    for piece in lvtn.each():
        if piece.area() < least - 1e-6:
            box = piece.bbox()
            problems.append(f"lvtn.13 at ({box.center().x * draw.DBU:g}, "
                            f"{box.center().y * draw.DBU:g}) um")
    return problems


def clean(canvas):
    """Merge the drawn layers and close the implant, marker and well gaps.

    The gaps are read through the whole hierarchy, so two primitives at the
    minimum diffusion spacing leave no notch, whether they are instances or
    drawn into one canvas. No fill comes nearer a shape of the other kind
    than its rule allows.
    """
    for layer in ("nsdm", "psdm", "tap", "li", "met1", "poly", "diff"):
        canvas.merge_layer(layer)
    canvas.close_gaps("nsdm", tech.rule("sdm.space"), keep_out=canvas.region("psdm"))
    canvas.close_gaps("psdm", tech.rule("sdm.space"), keep_out=canvas.region("nsdm"))
    canvas.close_gaps("npc", tech.rule("npc.space"),
                      keep_out=_grown(canvas, "licon", "diff", tech.rule("npc.diff_licon_space")))
    canvas.close_gaps("hvi", tech.rule("hvi.space"))
    tip = tech.rule("hvntm.ptap_space")
    canvas.close_gaps("hvntm", tech.rule("hvntm.space"),
                      keep_out=_grown(canvas, "tap", "psdm", tip) + _grown(canvas, "diff", "psdm", tip))
    canvas.close_gaps("nwell", tech.rule("nwell.space"),
                      keep_out=_grown(canvas, "tap", "psdm", tech.rule("nwell.ptap_space"))
                      + _grown(canvas, "diff", "nsdm", tech.rule("nwell.ndiff_space")))

    # LVTN of neighbouring native devices joins, but never reaches a gate
    # that has none
    gates = _grown(canvas, "diff", "poly").outside(canvas.region("lvtn").merged())
    space = max(tech.rule("lvtn.gate_space"), tech.rule("lvtn.gate_space_sd"))
    canvas.close_gaps("lvtn", tech.rule("lvtn.space"),
                      keep_out=gates.sized(_units(draw.snap_up(space))))
    problems = lvtn_problems(canvas)
    if problems:
        raise draw.DrawError(f"{canvas.name} breaks the LVTN rules: {'; '.join(problems)}")


def build(name, folder, cells=None):
    """Write build folder/NAME.gds from the schematic in cells (default cells/)."""
    if name not in BUILDERS:
        raise BuildError(f"licop has no generator for a cell named {name!r}; it builds "
                         f"{', '.join(sorted(BUILDERS))}")
    layout = draw.new_layout()
    canvas = BUILDERS[name](layout, name, cells)
    clean(canvas)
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

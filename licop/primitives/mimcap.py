# ----------------------------------------------------------------------------
# mimcap.py   MIM capacitor between met3 and met4
# ----------------------------------------------------------------------------
"""sky130_fd_pr__cap_mim_m3_1: capm over a met3 bottom plate, reached from a
met4 top plate through a via3 array.

Magic extracts the capm area over met3 as the device, with capm's sides as
W and L, so those are the schematic's sizes.
"""

import math

from licop import netlist
from licop.draw import Canvas, DrawError, check_min, on_grid
from licop.primitives.part import Device, Part

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# kit rules, um
CAPM_WIDTH = 1.0           # capm.1
CAPM_SPACE = 0.84          # capm.2a
MET3_ENCLOSURE = 0.14      # capm.3
VIA3_SIZE = 0.2            # via3.1
VIA3_SPACE = 0.2           # via3.2
MET4_VIA3_ENCLOSURE = 0.065  # via3.4 for met4 (m4.3)

# the via3 array keeps this far inside the capm edge, more than capm.4 asks
VIA3_INSET = 0.2

# met3 tab beyond the plate that carries the bottom plate's pin
TAB = 1.0


def check(w, l, device=DEVICE):
    """Refuse sizes that the capacitor cannot be drawn at."""
    if device != DEVICE:
        raise DrawError(f"device {device!r} is not {DEVICE}, the only MIM capacitor licop draws")
    for value, name in ((w, "w"), (l, "l")):
        on_grid(value, name)
        check_min(value, CAPM_WIDTH, name, "capm.1 minimum capm width")
    span = min(w, l) - 2 * VIA3_INSET
    if span < VIA3_SIZE:
        raise DrawError(f"w = {w} um and l = {l} um leave {span:.3f} um for via3, under one "
                        f"{VIA3_SIZE} um via {VIA3_INSET} um inside capm")


def _vias(start, end, space=VIA3_SPACE):
    """Lower edges of as many vias as fit between start and end, centred."""
    count = int(math.floor((end - start + space) / (VIA3_SIZE + space) + 1e-9))
    used = count * VIA3_SIZE + (count - 1) * space
    first = start + (end - start - used) / 2
    first = round(round(first / 0.005) * 0.005, 6)
    return [round(first + index * (VIA3_SIZE + space), 6) for index in range(count)]


def draw(canvas, w, l, nets=("TOP", "BOT"), x=0.0, y=0.0, name="XC1", device=DEVICE,
         via_space=VIA3_SPACE):
    """A w by l capacitor with capm's lower-left corner at (x, y).

    The top plate is a port on met4, the bottom plate on met3. A via_space
    above the minimum thins the via3 array, as in the large unit cells of a
    block, where the full array would hold millions of cuts.
    """
    check(w, l, device)
    on_grid(via_space, "via_space")
    check_min(via_space, VIA3_SPACE, "via_space", "via3.2 minimum via3 spacing")
    if len(nets) != 2:
        raise DrawError(f"a MIM capacitor needs two nets (top, bottom), got {nets!r}")
    top, bottom = nets
    frame = canvas.at(x, y)
    capm = frame.box("capm", 0, 0, w, l)
    plate = frame.box("met3", -MET3_ENCLOSURE, -MET3_ENCLOSURE, w + MET3_ENCLOSURE,
                      l + MET3_ENCLOSURE)
    columns = _vias(VIA3_INSET, w - VIA3_INSET, via_space)
    rows = _vias(VIA3_INSET, l - VIA3_INSET, via_space)
    for left in columns:
        for low in rows:
            frame.box("via3", left, low, left + VIA3_SIZE, low + VIA3_SIZE)
    upper = frame.box("met4", columns[0] - MET4_VIA3_ENCLOSURE, rows[0] - MET4_VIA3_ENCLOSURE,
                      columns[-1] + VIA3_SIZE + MET4_VIA3_ENCLOSURE,
                      rows[-1] + VIA3_SIZE + MET4_VIA3_ENCLOSURE)
    part = Part(extent=plate)
    part.add_port(top, "met4", upper)
    part.add_port(bottom, "met3", plate)
    part.add_device(name, device, (top, bottom), capm)
    return part.exported(frame)


def mimcap(layout, name, w, l, nets=("TOP", "BOT"), device=DEVICE):
    """The capacitor alone, with a met3 tab for the bottom plate's pin."""
    canvas = Canvas(layout, name)
    part = draw(canvas, w, l, nets, device=device)
    top, bottom = nets
    plate = part.port(bottom, "met3")
    tab = canvas.box("met3", plate[0] - TAB, plate[1], plate[0], plate[3])
    canvas.pin("met3", bottom, *tab)
    canvas.pin("met4", top, *part.port(top, "met4"))
    canvas.circuit = netlist.Circuit(list(nets), part.devices)
    return canvas

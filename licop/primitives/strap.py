# ----------------------------------------------------------------------------
# strap.py   supply strap segments on met1
# ----------------------------------------------------------------------------
"""Supply strap segments in line, with a split gap or bridged across it.

Each segment's body carries the met1 resistor marker, so the segment is the
kit's sky130_fd_pr__res_generic_m1 between its two end pads and its
resistance is extracted and simulated with the strap.
"""

from licop import draw, netlist, tech
from licop.draw import DrawError, check_min, on_grid
from licop.primitives.part import Device

DEVICE = "sky130_fd_pr__res_generic_m1"

# unmarked pad at each end of a segment, and the gap between the segments of
# a cell (and between the strap chains of two rail groups)
PAD = 0.5
GAP = 0.5


def strap(layout, name, length, width, gap, joined, nets=("A1", "A2", "B1", "B2")):
    """Two segments of length by width, gap apart along x.

    nets names the segment ends from the left. Joined, the bridge makes the
    inner ends one net, so nets holds three names.
    """
    on_grid(length, "length")
    on_grid(width, "width")
    on_grid(gap, "gap")
    check_min(width, tech.rule("met1.width"), "width", "met1 minimum width")
    check_min(gap, tech.rule("met1.space"), "gap", "met1 minimum spacing")
    if length < width or length < 4 * PAD:
        raise DrawError(f"length = {length} um is too short for a segment of width {width} um")
    expected = 3 if joined else 4
    if len(nets) != expected:
        raise DrawError(f"a {'joined' if joined else 'split'} strap needs {expected} nets, "
                        f"got {nets!r}")

    canvas = draw.Canvas(layout, name)
    starts = (0.0, length + gap)
    for start in starts:
        canvas.box("met1", start, 0, start + length, width)
        canvas.box("met1_res", start + PAD, 0, start + length - PAD, width)
    if joined:
        canvas.box("met1", length, 0, length + gap, width)
        ends = [(0.0, nets[0]), (length - PAD, nets[1]), (2 * length + gap - PAD, nets[2])]
    else:
        ends = [(0.0, nets[0]), (length - PAD, nets[1]), (length + gap, nets[2]),
                (2 * length + gap - PAD, nets[3])]
    for x, net in ends:
        canvas.pin("met1", net, x, 0, x + PAD, width)
    inner = (nets[1], nets[1]) if joined else (nets[1], nets[2])
    devices = [Device("RA", DEVICE, (nets[0], inner[0]), (PAD, 0, length - PAD, width)),
               Device("RB", DEVICE, (inner[1], nets[-1]),
                      (length + gap + PAD, 0, 2 * length + gap - PAD, width))]
    canvas.circuit = netlist.Circuit(list(nets), devices)
    return canvas


def segment_squares(length, width):
    """Squares of one segment's marked body."""
    return (length - 2 * PAD) / width

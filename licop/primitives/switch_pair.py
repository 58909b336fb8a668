# ----------------------------------------------------------------------------
# switch_pair.py   matched NMOS switch pair
# ----------------------------------------------------------------------------
"""Two identical NMOS switches on one diffusion, mirrored about their common node."""

from licop import draw
from licop.draw import DrawError
from licop.primitives import guard_ring, mos


def switch_pair(layout, name, device, w, l, nets=("VDD", "RST", "FD", "TG", "PD"),
                body="VSS"):
    """Draw A-GA-COM-GB-B as two single-finger switches sharing COM."""
    if len(nets) != 5:
        raise DrawError(f"a switch pair needs five nets (A GA COM GB B), got {nets!r}")
    mos.require_type(device, "n", "switch_pair")
    first_drain, first_gate, common, second_gate, second_source = nets
    canvas = draw.Canvas(layout, name)
    first = mos.draw(canvas, device, w, l)
    second = mos.draw(canvas, device, w, l, x=first.diff[2] - mos.SD, skip=(0,))
    ring = guard_ring.draw(canvas, guard_ring.around(
        [first.diff, second.diff], (first.extent[0], first.extent[1],
                                    second.extent[2], second.extent[3])))

    draw.li_pin(canvas, first_drain, first.strips[0])
    draw.li_pin(canvas, common, first.strips[1])
    draw.li_pin(canvas, second_source, second.strips[1])
    draw.li_pin(canvas, first_gate, first.bar_li)
    draw.li_pin(canvas, second_gate, second.bar_li)
    canvas.pin("met1", body, *ring.met1[0])
    return canvas

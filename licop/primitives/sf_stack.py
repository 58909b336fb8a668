# ----------------------------------------------------------------------------
# sf_stack.py   source follower over its current sink
# ----------------------------------------------------------------------------
"""Source follower and its sink on one diffusion, sharing the output node."""

from licop import draw
from licop.draw import DrawError
from licop.primitives import guard_ring, mos

# The sink's gate stands this far past the follower's wider diffusion, so its
# poly clears that diffusion and its bar's li clears the shared strip.
JOG = 0.12


def sf_stack(layout, name, follower, sink, nets=("VDD", "FD", "X", "PC"), body="VSS"):
    """follower and sink are (device, w, l); the sink's source is the body net."""
    if len(nets) != 4:
        raise DrawError(f"sf_stack needs four nets (supply, gate, output, bias), got {nets!r}")
    for part, role in ((follower, "follower"), (sink, "sink")):
        mos.require_type(part[0], "n", f"sf_stack {role}")
    supply, gate, output, bias = nets
    canvas = draw.Canvas(layout, name)
    top = mos.draw(canvas, *follower)
    low = mos.draw(canvas, *sink, x=top.diff[2] - mos.SD + JOG, gate_side="bottom",
                   skip=(0,))
    ring = guard_ring.draw(canvas, guard_ring.around(
        [top.diff, low.diff],
        (top.extent[0], min(top.extent[1], low.extent[1]),
         low.extent[2], max(top.extent[3], low.extent[3]))))

    draw.li_pin(canvas, supply, top.strips[0])
    draw.li_pin(canvas, output, top.strips[1])
    draw.li_pin(canvas, gate, top.bar_li)
    draw.li_pin(canvas, bias, low.bar_li)
    guard_ring.connect_up(canvas, ring, low.strips[1])
    canvas.pin("met1", body, *ring.met1[0])
    return canvas

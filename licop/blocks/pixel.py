# ----------------------------------------------------------------------------
# pixel.py   8T pixel floorplan from ring-less primitives
# ----------------------------------------------------------------------------
"""Floorplan of the 8T pixel: one shared p+ ring on the abutment line, the
device band along one side and the photodiode in the rest.

The band has two rows. The lower holds C1 and C2 as a mirrored pair, and the
SF2 and SF1 stacks on one diffusion that shares VDD (PC-X-SF1-VDD-SF2-Y-SEL).
The upper holds M_S1 and M_S2 over the capacitors and the matched RST and
TG pair, stacked with TG on top, next to the photodiode.
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from licop import tech
from licop.draw import DrawError, snap_down, snap_up
from licop.primitives import guard_ring, moscap, mos, photodiode, series_pair
from licop.primitives.part import Part, union

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "pixel.limits.toml"

ROLES = ("RST", "TG", "SF1", "PC", "S1", "S2", "SF2", "SEL", "C")


def row_space():
    """Between the rows' gate bars, so their npc keeps npc.2 without a fill."""
    npc_out = tech.rule("npc.licon_enclosure") - tech.rule("licon.poly_enclosure")
    return round(tech.rule("npc.space") + 2 * npc_out, 6)


@dataclass
class Band:
    parts: dict
    box: tuple

    @property
    def width(self):
        return round(self.box[2] - self.box[0], 6)

    @property
    def height(self):
        return round(self.box[3] - self.box[1], 6)


# ============================================================================
# Pitch
# ============================================================================

def box_limit(path=LIMITS):
    """Largest cell box of the pixel, from its locked pitch rows."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DrawError(f"cannot read the pixel limits {path}: {error}") from None
    found = {row.get("name"): row.get("max") for row in limits.get("spec", [])}
    sides = [found.get("pitch_x"), found.get("pitch_y")]
    if any(not isinstance(side, (int, float)) for side in sides):
        raise DrawError(f"{path} gives no max for both pitch_x and pitch_y")
    return float(sides[0]), float(sides[1])


def ring_overhang():
    """How far the shared ring's drawn layers stand out past the abutment line."""
    return round(guard_ring.WIDTH / 2 + max(tech.rule("hvi.diff_enclosure"),
                                            tech.rule("sdm.diff_enclosure")), 6)


def step(limit):
    """Abutment step that keeps the drawn box within limit."""
    return snap_down(limit - 2 * ring_overhang())


def device_room(limit):
    """Room for diffusions between the ring's inner clearances.

    Every n+ diffusion keeps the island spacing from the shared ring, so the
    diffusions of abutted pixels are hvdifftap.25 apart across it.
    """
    return round(step(limit) - guard_ring.WIDTH - 2 * guard_ring.diode_space(), 6)


# ============================================================================
# Device band
# ============================================================================

def _beside(part):
    """x of a neighbour's diffusion at the minimum spacing right of a part."""
    return round(max(box[2] for _, box in part.diffs) + tech.rule("diff.space"), 6)


def device_band(canvas, sizes, x=0.0, y=0.0):
    """Draw the pixel's devices ring-less with the band's lower-left at (x, y).

    sizes maps each role of ROLES to (model, w, l). The band's box holds
    every diffusion and the extent of every part.
    """
    missing = [role for role in ROLES if role not in sizes]
    if missing:
        raise DrawError(f"the device band needs sizes for {', '.join(missing)}")
    if sizes["RST"] != sizes["TG"]:
        raise DrawError("M_RST and M_TG must be identical, they are a matched pair")
    frame = canvas.at(x, y)
    parts = {}

    # lower row: capacitors, then the follower stacks sharing VDD
    model, w, l = sizes["C"]
    cap_drop = tech.rule("poly.endcap")
    parts["C"] = moscap.pair(frame, w, l, ("N1", "N2", "VSS"), model, 0.0, cap_drop)
    stack_left = _beside(parts["C"])
    vdd_x = round(stack_left + series_pair.length(sizes["SF1"], sizes["PC"]) - mos.SD, 6)
    drop = round(mos.bar_gap("n") + mos.BAR, 6)
    parts["SF1"] = series_pair.draw(frame, sizes["SF1"], sizes["PC"],
                                    ("VDD", "FD", "X", "PC", "VSS"),
                                    x=round(vdd_x + mos.SD, 6), y=drop, flip_x=True)
    parts["SF2"] = series_pair.draw(frame, sizes["SF2"], sizes["SEL"],
                                    ("VDD", "N2", "Y", "SEL", "COL"), x=vdd_x, y=drop)
    lower = union([part.extent for part in parts.values()])

    # upper row: M_S1 and M_S2 over the capacitors, RST and TG stacked
    # M_S1 and M_S2 share the RST diffusion's lower edge, so the HV tip
    # implants of the two meet without a notch
    row = round(lower[3] + row_space() - lower[1], 6)
    parts["S1"] = series_pair.draw(frame, sizes["S1"], sizes["S2"],
                                   ("X", "S1", "N1", "S2", "N2"), x=0.0,
                                   y=round(row + drop, 6))
    switch_x = _beside(parts["S1"])
    # stacked and flipped, TG is the upper device and its bar faces the photodiode
    parts["RST"] = series_pair.switch_pair(frame, sizes["RST"], sizes["TG"],
                                           ("VDD", "RST", "FD", "TG", "PD"), x=switch_x,
                                           y=round(row + drop + sizes["RST"][1], 6),
                                           flip_y=True, stacked=True)

    box = union([part.extent for part in parts.values()] +
                [box for part in parts.values() for _, box in part.diffs])
    return Band({role: part.exported(frame) for role, part in parts.items()},
                frame.box_out(box))


# ============================================================================
# Floorplan
# ============================================================================

@dataclass
class Floorplan:
    ring: object
    band: Band
    photodiode: Part


def floorplan(canvas, sizes, limit=None):
    """Shared ring on the abutment line, the device band above its bottom side
    and the photodiode in the rest, all unrouted."""
    limit = limit if limit is not None else min(box_limit())
    pitch = step(limit)
    ring = guard_ring.draw(canvas, centre=(0.0, 0.0, pitch, pitch), net="VSS")
    inner = ring.inner
    space = guard_ring.diode_space()

    # the band's lowest diffusions are the capacitors, one endcap above its edge
    x = snap_up(inner[0] + space)
    y = snap_up(inner[1] + max(tech.rule("ring.extent_space"), space - tech.rule("poly.endcap")))
    band = device_band(canvas, sizes, x, y)
    if band.box[2] > inner[2] - space + 1e-9:
        raise DrawError(f"the device band is {band.width} um wide, the pixel has room for "
                        f"{device_room(limit)} um")

    # photodiode clear of TG's bar (licon.14) and diffusion (hvdifftap.15a)
    tg_top = max(box[3] for _, box in band.parts["RST"].diffs)
    bottom = snap_up(max(band.box[3] + tech.rule("licon.poly_diff_space")
                         - tech.rule("licon.poly_enclosure"),
                         tg_top + tech.rule("diff.space")))
    left, right, top = inner[0] + space, inner[2] - space, inner[3] - space
    if top - bottom < tech.rule("diff.width"):
        raise DrawError("the device band leaves no room for the photodiode")
    diode = photodiode.draw(canvas, round(right - left, 6), round(top - bottom, 6), "PD",
                            round(left, 6), bottom)
    return Floorplan(ring, band, diode)


def arch_sizes():
    """First sizes of the plan's pixel table, until the pixel's schematic holds them."""
    nfet = "sky130_fd_pr__nfet_g5v0d10v5"
    return {
        "RST": (nfet, 0.42, 6.0), "TG": (nfet, 0.42, 6.0),
        "SF1": (nfet, 1.5, 0.6), "PC": (nfet, 0.42, 2.0),
        "S1": (nfet, 0.42, 0.5), "S2": (nfet, 0.42, 5.0),
        "SF2": (nfet, 1.5, 0.6), "SEL": (nfet, 1.0, 0.5),
        "C": (nfet, 3.0, 3.0),
    }

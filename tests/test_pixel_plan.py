# ----------------------------------------------------------------------------
# test_pixel_plan.py   pixel floorplan from ring-less primitives
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from licop import build, draw, tech
from licop.blocks import pixel
from licop.draw import DrawError
from licop.primitives import guard_ring

LIMIT = 15.0


@pytest.fixture
def plan(canvas):
    found = pixel.floorplan(canvas, pixel.arch_sizes(), LIMIT)
    build.clean(canvas)
    return canvas, found


def inside(box, outer, margin):
    return (box[0] >= outer[0] + margin - 1e-9 and box[1] >= outer[1] + margin - 1e-9
            and box[2] <= outer[2] - margin + 1e-9 and box[3] <= outer[3] - margin + 1e-9)


# ============================================================================
# Pitch
# ============================================================================

def test_box_limit_is_the_locked_pitch():
    assert pixel.box_limit() == (15.0, 15.0)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'pitch_x'", "cannot read"),
    ("[[spec]]\nname = 'pitch_x'\nmax = 15\n", "pitch_x and pitch_y"),
    ("[[spec]]\nname = 'pitch_x'\nmax = 15\n[[spec]]\nname = 'pitch_y'\nmax = 'wide'\n",
     "pitch_x and pitch_y"),
])
def test_box_limit_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "pixel.limits.toml"
    path.write_text(text)
    with pytest.raises(DrawError, match=message):
        pixel.box_limit(path)


def test_box_limit_refuses_a_missing_file(tmp_path):
    with pytest.raises(DrawError, match="cannot read"):
        pixel.box_limit(tmp_path / "absent.toml")


def test_pitch_by_hand():
    # half the 0.17 um tap and the 0.18 um HVI enclosure stand past the line
    assert pixel.ring_overhang() == pytest.approx(0.085 + 0.18)
    assert pixel.step(LIMIT) == pytest.approx(15.0 - 0.53)
    # 0.45 um from the ring keeps 1.07 um between neighbours' diffusions
    assert guard_ring.diode_space() == pytest.approx(0.45)
    assert pixel.device_room(LIMIT) == pytest.approx(14.47 - 0.17 - 0.9)


# ============================================================================
# Floorplan
# ============================================================================

def test_cell_box_is_the_limit(plan):
    canvas, _ = plan
    x1, y1, x2, y2 = canvas.bbox()
    assert x2 - x1 == pytest.approx(LIMIT)
    assert y2 - y1 == pytest.approx(LIMIT)


def test_band_fits_the_room(plan):
    _, found = plan
    assert found.band.width <= pixel.device_room(LIMIT) + 1e-9

    # hand calculation: M_S1 and M_S2 (three strips, 0.5 and 5 um gates),
    # 0.3 um, then one switch of the stacked pair (two strips, a 6 um gate)
    strip, bar, endcap = 0.29, 0.14 + 0.27, 0.13
    assert found.band.width == pytest.approx((3 * strip + 5.5) + 0.3 + (2 * strip + 6))
    # capacitors (endcap, 3 um, bar), the row space, then the stacked pair
    # (bar, 0.42 um, two endcaps and poly.2, 0.42 um, bar)
    lower = endcap + 3 + bar
    upper = bar + 0.42 + (2 * endcap + 0.21) + 0.42 + bar
    assert found.band.height == pytest.approx(lower + 0.37 + upper)
    assert found.band.height == pytest.approx(6.04)


def test_every_diffusion_keeps_the_island_spacing_from_the_ring(plan):
    _, found = plan
    margin = guard_ring.diode_space()
    for role, part in list(found.band.parts.items()) + [("PD", found.photodiode)]:
        for _, box in part.diffs:
            assert inside(box, found.ring.inner, margin), role
        assert inside(part.extent, found.ring.inner, tech.rule("ring.extent_space")), role


def test_photodiode_area(plan):
    _, found = plan
    pieces = [box for _, box in found.photodiode.diffs]
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in pieces)

    # hand calculation: 0.45 um inside the ring on three sides, and above
    # the band by TG's bar licon spacing (0.19 um less licon.8)
    ring_inner = 0.085
    band_bottom = ring_inner + (0.45 - 0.13)
    bottom = band_bottom + 6.04 + (0.19 - 0.05)
    top = 14.47 - ring_inner - 0.45
    width = 14.47 - 2 * ring_inner - 2 * 0.45
    assert (width, top - bottom) == pytest.approx((13.4, 7.35))

    # FD's 2 by 3 um capacitor takes the lower right corner: its diffusion
    # (3 um and two 0.29 um strips) and 0.3 um of space across, and a row
    # space, its bar (0.27 um and 0.14 um to the diffusion), 2 um and 0.3 um
    # up from the band, less the 0.14 um that the room already keeps
    notch = (3 + 2 * 0.29 + 0.3, 0.37 + 0.27 + 0.14 + 2 + 0.3 - 0.14)
    assert found.notch == pytest.approx(notch)
    assert area == pytest.approx(13.4 * 7.35 - notch[0] * notch[1])
    assert area >= 40


def test_band_parts_carry_the_pixel_nets(plan):
    _, found = plan
    nets = set()
    for part in found.band.parts.values():
        nets |= set(part.ports)
    assert {"FD", "X", "N1", "N2", "Y", "PD", "COL", "VDD", "VSS"} <= nets


def test_band_that_does_not_fit_fails(canvas):
    with pytest.raises(DrawError, match="room for"):
        pixel.floorplan(canvas, pixel.arch_sizes(), 14.845)


def test_band_just_fits(canvas):
    # the band is 13.25 um wide, so a 14.85 um box holds it and a 14.845 um box does not
    found = pixel.floorplan(canvas, pixel.arch_sizes(), 14.85)
    assert found.band.width <= pixel.device_room(14.85) + 1e-9


def test_band_needs_every_role(canvas):
    sizes = pixel.arch_sizes()
    del sizes["SEL"]
    with pytest.raises(DrawError, match="SEL"):
        pixel.device_band(canvas, sizes)


@pytest.mark.parametrize("role", ["RST", "TG"])
def test_band_refuses_an_unmatched_pair(canvas, role):
    sizes = pixel.arch_sizes()
    model, w, l = sizes[role]
    sizes[role] = (model, w, l - 0.5)
    with pytest.raises(DrawError, match="matched"):
        pixel.device_band(canvas, sizes)


# ============================================================================
# Shared ring
# ============================================================================

@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_shared_ring_cuts_abut_cleanly(canvas, cut):
    pitch = pixel.step(LIMIT)
    guard_ring.draw(canvas, centre=(0.0, 0.0, pitch, pitch))
    cuts = canvas.region(cut)
    shift = draw.on_grid(pitch)
    array = db.Region()
    for dx in (0, shift):
        for dy in (0, shift):
            array += cuts.moved(dx, dy)
    array.merge()
    size = draw.on_grid(tech.rule(f"{cut}.size"))
    assert all(polygon.bbox().width() == size and polygon.bbox().height() == size
               for polygon in array.each())
    assert array.space_check(draw.on_grid(tech.rule(f"{cut}.space"))).is_empty()


def test_ring_by_inner_edge_reaches_the_corners(canvas):
    # a ring of its own keeps its cuts up to the tap's enclosure at the ends
    ring = guard_ring.draw(canvas, (0.0, 0.0, 5.0, 5.0))
    bottom_row = [polygon.bbox() for polygon in canvas.region("licon").each()
                  if polygon.bbox().top <= 0]
    left = min(box.left for box in bottom_row) * draw.DBU
    first = ring.outer[0] + tech.rule("licon.tap_enclosure")
    pitch = tech.rule("licon.size") + tech.rule("licon.space")
    assert first - 1e-9 <= left < first + pitch


# ============================================================================
# Other sizes from the schematic
# ============================================================================

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
# the photodiode of another size is not checked against a schematic
DIODE = None


def resized(**roles):
    sizes = pixel.arch_sizes()
    sizes.update(roles)
    return sizes


def over(strip, gate):
    return gate[0] - 1e-9 <= strip[0] and strip[2] <= gate[2] + 1e-9


@pytest.mark.parametrize("sizes", [
    resized(),
    resized(S2=(NFET, 0.42, 1.0)),
    resized(S2=(NATIVE, 0.42, 1.0)),
    resized(C2=(NFET, 1.5, 3.0)),
], ids=["arch", "short_s2", "native_s2", "half_c2"])
def test_storage_strips_lie_over_their_capacitors(layout, sizes):
    canvas = pixel.pixel(layout, "pixel", sizes, DIODE, LIMIT)
    build.clean(canvas)
    plan = pixel.floorplan(draw.Canvas(layout, "plan"), sizes, LIMIT)
    caps, switches = plan.band.parts["C"], plan.band.parts["S1"]
    for net in ("N1", "N2"):
        assert over(switches.port(net), caps.port(net)), net
    # FD's strip stays right of SF1's gate, clear of the X wire
    assert plan.band.parts["RST"].port("FD")[0] > plan.band.parts["SF1"].port("FD")[2]


def test_arch_switches_start_at_the_band_edge(canvas):
    band = pixel.device_band(canvas, pixel.arch_sizes())
    assert band.parts["S1"].diffs[0][1][0] == pytest.approx(band.box[0])


def test_native_s2_carries_the_only_lvtn(layout):
    canvas = pixel.pixel(layout, "pixel", resized(S2=(NATIVE, 0.42, 1.0)), DIODE, LIMIT)
    build.clean(canvas)
    lvtn = canvas.region("lvtn").merged()
    gates = (canvas.region("diff") & canvas.region("poly")).merged()
    covered = gates.inside(lvtn)
    assert covered.count() == 1
    assert covered.bbox().width() * draw.DBU == pytest.approx(1.0)


# with M_S1 at 2.75 um the N2 strip ends 3.56 um + L from the band's edge,
# and C2's gate 7.17 um
def test_storage_strip_at_the_end_of_its_capacitor_passes(canvas):
    band = pixel.device_band(canvas, resized(S2=(NFET, 0.42, 3.61)))
    assert band.parts["S1"].port("N2")[2] == pytest.approx(band.parts["C"].port("N2")[2])


def test_storage_strip_past_its_capacitor_fails(canvas):
    with pytest.raises(DrawError, match="N2 strip of M_S1 and M_S2 does not lie over"):
        pixel.device_band(canvas, resized(S2=(NFET, 0.42, 3.615)))

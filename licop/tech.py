# ----------------------------------------------------------------------------
# tech.py   sky130A layers, rules and device names
# ----------------------------------------------------------------------------
"""Layer map, design rules and device names of sky130A.

Layer numbers follow the kit's GDS map (libs.tech/klayout/tech/sky130A.map).
Rule values are those of the kit's Magic technology file (libs.tech/magic/
sky130A.tech) and the periphery rules of the SkyWater documentation, taking
the medium-voltage (thick-oxide) value where it differs. Lengths are in um.
"""

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "nwell":       (64, 20),
    "nwell_label": (64, 5),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "npc":         (95, 20),
    "li":          (67, 20),
    "li_label":    (67, 5),
    "li_pin":      (67, 16),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1_label":  (68, 5),
    "met1_pin":    (68, 16),
    "met1_res":    (68, 13),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2_label":  (69, 5),
    "met2_pin":    (69, 16),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "met3_label":  (70, 5),
    "met3_pin":    (70, 16),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "met4_label":  (71, 5),
    "met4_pin":    (71, 16),
    "capm":        (89, 44),
    "hvi":         (75, 20),
    "hvntm":       (125, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "lvtn":        (125, 44),
    "areaid_sub_cut": (81, 53),
    "boundary":    (235, 4),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above it
CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# ============================================================================
# Grid and rules
# ============================================================================

GRID = 0.005

RULES = {
    # diffusion and tap, thick oxide
    "diff.width":             0.29,
    "tap.width":              0.15,
    "diff.space":             0.30,
    "diff.tap_space":         0.27,
    "ndiff.ptap_space":       0.37,
    "diff.gate_overhang":     0.25,
    "tap.min_area":           0.07011,
    # poly
    "poly.width":             0.15,
    "poly.space":             0.21,
    "poly.endcap":            0.13,
    "poly.diff_space":        0.075,
    # contacts
    "licon.size":             0.17,
    "licon.space":            0.17,
    "licon.diff_enclosure":   0.04,
    "licon.diff_enclosure_end": 0.06,
    "licon.tap_enclosure":    0.12,
    "licon.tap_enclosure_side": 0.0,
    "licon.gate_space":       0.055,
    "licon.poly_enclosure":   0.05,
    "licon.poly_enclosure_end": 0.08,
    "licon.poly_diff_space":  0.19,
    "npc.licon_enclosure":    0.10,
    "li.width":               0.17,
    "li.space":               0.17,
    "li.licon_enclosure_end": 0.08,
    "mcon.size":              0.17,
    "mcon.space":             0.19,
    "met1.width":             0.14,
    "met1.space":             0.14,
    "met1.min_area":          0.083,
    "met1.mcon_enclosure":    0.03,
    "met1.mcon_enclosure_end": 0.06,
    "via.size":               0.15,
    "via.space":              0.17,
    "met1.via_enclosure":     0.055,
    "met1.via_enclosure_end": 0.085,
    "met2.width":             0.14,
    "met2.space":             0.14,
    "met2.via_enclosure":     0.055,
    "met2.via_enclosure_end": 0.085,
    # implants and wells
    "sdm.diff_enclosure":     0.125,
    "sdm.width":              0.38,
    "sdm.space":              0.38,
    "hvi.diff_enclosure":     0.18,
    "hvi.width":              0.60,
    "hvntm.diff_enclosure":   0.185,
    "hvntm.width":            0.70,
    "hvntm.ptap_space":       0.185,
    "nwell.width":            0.84,
    "nwell.pdiff_enclosure":  0.33,
    "nwell.ntap_enclosure":   0.33,
    "nwell.ndiff_space":      0.34,
    "nwell.ptap_space":       0.13,
    "lvtn.gate_enclosure":    0.18,
}

# gate length and width limits of the thick-oxide devices
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": {"type": "n", "min_w": 0.42, "min_l": 0.50},
    "sky130_fd_pr__pfet_g5v0d10v5": {"type": "p", "min_w": 0.42, "min_l": 0.50},
    "sky130_fd_pr__nfet_05v0_nvt":  {"type": "n", "min_w": 0.42, "min_l": 0.90,
                                     "native": True},
}


def rule(name):
    """Return a rule value, failing on a name that is not in the table."""
    if name not in RULES:
        raise KeyError(f"no design rule named {name!r}")
    return RULES[name]


def device(name):
    """Return the limits of a device, failing on a device that is not drawn."""
    if name not in DEVICES:
        raise ValueError(f"unknown device {name!r}: licop draws {', '.join(sorted(DEVICES))}")
    return DEVICES[name]

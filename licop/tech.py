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
    "poly_res":    (66, 13),
    "rpm":         (86, 20),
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
    "diode":       (81, 23),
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

# Each value is followed by the kit rule it comes from. Rules of the form
# "x.y" are SkyWater periphery rules as the kit's Magic technology file
# names them. The entries under "derived" are licop's own spacings, each
# worked out from the kit rules that it names.
RULES = {
    # diffusion and tap, thick oxide
    "diff.width":               0.29,    # hvdifftap.14
    "tap.width":                0.15,    # diff/tap.1
    "diff.space":               0.30,    # hvdifftap.15a
    "diff.tap_space":           0.27,    # diff/tap.3
    "ndiff.ptap_space":         0.37,    # hvdifftap.15b
    "diff.gate_overhang":       0.25,    # poly.7
    "tap.min_area":             0.07011, # nsd.10b
    # poly
    "poly.width":               0.15,    # poly.1a
    "poly.space":               0.21,    # poly.2
    "poly.endcap":              0.13,    # poly.8
    "poly.diff_space":          0.075,   # poly.4
    # contacts
    "licon.size":               0.17,    # licon.1
    "licon.space":              0.17,    # licon.2
    "licon.diff_enclosure":     0.04,    # licon.5a
    "licon.diff_enclosure_end": 0.06,    # licon.5c
    "licon.tap_enclosure":      0.12,    # licon.7
    "licon.tap_enclosure_side": 0.0,     # licon.7, other direction
    "licon.gate_space":         0.055,   # licon.11
    "licon.poly_enclosure":     0.05,    # licon.8
    "licon.poly_enclosure_end": 0.08,    # licon.8a
    "licon.poly_diff_space":    0.19,    # licon.14
    "licon.poly_pdiff_space":   0.235,   # licon.9 + psdm.5a
    "npc.licon_enclosure":      0.10,    # licon.15
    "npc.width":                0.27,    # npc.1
    "npc.space":                0.27,    # npc.2
    "npc.diff_licon_space":     0.09,    # licon.4
    "li.width":                 0.17,    # li.1
    "li.space":                 0.17,    # li.3
    "li.licon_enclosure_end":   0.08,    # li.5
    "mcon.size":                0.17,    # ct.1
    "mcon.space":               0.19,    # ct.2
    "met1.width":               0.14,    # m1.1
    "met1.space":               0.14,    # m1.2
    "met1.min_area":            0.083,   # m1.6
    "met1.mcon_enclosure":      0.03,    # m1.4
    "met1.mcon_enclosure_end":  0.06,    # m1.5
    "via.size":                 0.15,    # via.1a
    "via.space":                0.17,    # via.2
    "met1.via_enclosure":       0.055,   # via.4a
    "met1.via_enclosure_end":   0.085,   # via.5a
    "met2.width":               0.14,    # m2.1
    "met2.space":               0.14,    # m2.2
    "met2.via_enclosure":       0.055,   # m2.4
    "met2.via_enclosure_end":   0.085,   # m2.5
    "met2.min_area":            0.0676,  # m2.6
    # implants and wells
    "sdm.diff_enclosure":       0.125,   # nsd/psd.5a
    "sdm.width":                0.38,    # nsd/psd.1
    "sdm.space":                0.38,    # nsd/psd.2
    "hvi.diff_enclosure":       0.18,    # hvdifftap.22
    "hvi.width":                0.60,    # hvi.1
    "hvi.space":                0.70,    # hvi.2a
    "hvntm.diff_enclosure":     0.185,   # hvntm.3
    "hvntm.width":              0.70,    # hvntm.1
    "hvntm.space":              0.70,    # hvntm.2
    "hvntm.ptap_space":         0.185,   # hvntm.6a
    "nwell.width":              0.84,    # nwell.1
    "nwell.space":              1.27,    # nwell.2a
    "nwell.pdiff_enclosure":    0.33,    # hvdifftap.17
    "nwell.ntap_enclosure":     0.33,    # hvdifftap.19
    "nwell.ndiff_space":        0.34,    # diff/tap.9
    "nwell.ptap_space":         0.43,    # hvdifftap.20
    "lvtn.width":               0.38,    # lvtn.1a
    "lvtn.space":               0.38,    # lvtn.2
    "lvtn.gate_space":          0.18,    # lvtn.3a
    "lvtn.gate_space_sd":       0.235,   # lvtn.3b
    "lvtn.gate_enclosure":      0.18,    # lvtn.4b
    "lvtn.min_area":            0.265,   # lvtn.13
    "ndiff.across_ptap_space":  1.07,    # hvdifftap.25, and diodes in Magic

    # derived: source or drain strip, licon with 0.06 to each side, which
    # keeps licon.11 to the gate and licon.5c at an end strip
    "mos.sd_length":            0.29,
    # derived: gate bar, licon with licon.8 above and below
    "mos.bar_width":            0.27,
    # derived: photodiode island, so its HV tip implant keeps hvntm.1
    "diode.width":              0.33,
    # derived: guard ring tap, as wide as its licons (licon.7 asks
    # enclosure along the side only)
    "ring.width":               0.17,
    # derived: ring to NMOS diffusion, hvdifftap.15b, which with hvntm.3
    # also keeps hvntm.6a
    "ring.diff_space":          0.37,
    # derived: ring to poly, poly contacts and li of a device. A bar's
    # licon sits licon.8 inside the extent and needs licon.9 + psdm.5a to
    # the p+ tap.
    "ring.extent_space":        0.185,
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

# ----------------------------------------------------------------------------
# test_tech.py   layer map, rules and device limits
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from licop import draw, tech

# ============================================================================
# Layers
# ============================================================================

# layers that the sign-off reads by number
KIT_LAYERS = {
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "li":         (67, 20),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "met1_res":   (68, 13),
    "hvi":        (75, 20),
    "lvtn":       (125, 44),
}


@pytest.mark.parametrize("name, numbers", sorted(KIT_LAYERS.items()))
def test_kit_layer_numbers(name, numbers):
    assert tech.LAYERS[name] == numbers


def test_layer_numbers_are_unique():
    numbers = list(tech.LAYERS.values())
    assert len(numbers) == len(set(numbers))


def test_every_metal_has_label_and_pin_layers():
    for metal in tech.METALS:
        assert metal in tech.LAYERS
        assert f"{metal}_label" in tech.LAYERS
        assert f"{metal}_pin" in tech.LAYERS
        assert tech.LAYERS[f"{metal}_label"][0] == tech.LAYERS[metal][0]


def test_cuts_join_neighbouring_metals():
    for lower, cut in tech.CUTS.items():
        assert cut in tech.LAYERS
        assert tech.METALS.index(lower) + 1 < len(tech.METALS)


# ============================================================================
# Rules
# ============================================================================

def test_rule_returns_the_table_value():
    assert tech.rule("met1.width") == 0.14
    assert tech.rule("diff.width") == 0.29


@pytest.mark.parametrize("name", ["met1.widht", "", "MET1.WIDTH", "met5.width"])
def test_rule_rejects_an_unknown_name(name):
    with pytest.raises(KeyError, match="no design rule named"):
        tech.rule(name)


@pytest.mark.parametrize("name", sorted(name for name in tech.RULES if "area" not in name))
def test_length_rules_are_on_grid(name):
    draw.on_grid(tech.rule(name), name)


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rules_are_not_negative(name):
    assert tech.rule(name) >= 0


# ============================================================================
# Rule sources
# ============================================================================

# a kit rule name such as hvdifftap.14, diff/tap.3, nsd.10b or m1.6
KIT_RULE = re.compile(r"\b[a-z][a-z0-9]*(?:/[a-z][a-z0-9]*)?\.\d+[a-z]?\b")
ENTRY = re.compile(r'^\s*"([^"]+)":\s*[0-9.]+,\s*(#.*)?$')


def rule_sources(text):
    """Names of the RULES entries, and those that name no kit rule.

    An entry names its rule in a comment on its own line, or is a derived
    value whose comment block just above begins with "# derived" and names
    the kit rules that it is worked out from.
    """
    lines = text.splitlines()
    if "RULES = {" not in lines:
        raise ValueError("no RULES table")
    names, unsourced, block = [], [], []
    for line in lines[lines.index("RULES = {") + 1:]:
        stripped = line.strip()
        if stripped == "}":
            return names, unsourced
        if not stripped:
            block = []
            continue
        if stripped.startswith("#"):
            block.append(stripped)
            continue
        match = ENTRY.match(line)
        if not match:
            raise ValueError(f"unparsed line in RULES: {line!r}")
        name, comment = match.groups()
        derived = block and block[0].startswith("# derived") and KIT_RULE.search(" ".join(block))
        if not (comment and KIT_RULE.search(comment)) and not derived:
            unsourced.append(name)
        names.append(name)
        block = []
    raise ValueError("the RULES table is not closed")


def test_every_rule_names_its_kit_rule():
    names, unsourced = rule_sources(Path(tech.__file__).read_text())
    assert names == list(tech.RULES)
    assert unsourced == []


@pytest.mark.parametrize("body, unsourced", [
    ('    "a.b": 0.1,    # m1.6\n', []),
    ('    "a.b": 0.1,\n', ["a.b"]),
    ('    "a.b": 0.1,    # minimum width\n', ["a.b"]),
    ('    # derived: half of licon.2\n    "a.b": 0.085,\n', []),
    ('    # derived: half of licon.2\n    "a.b": 0.085,\n    "c.d": 0.1,\n', ["c.d"]),
    ('    # derived: from the drawing\n    "a.b": 0.085,\n', ["a.b"]),
    ('    # derived: half of licon.2\n\n    "a.b": 0.085,\n', ["a.b"]),
    ('    # m1.6\n    "a.b": 0.1,\n', ["a.b"]),
])
def test_rule_sources_catch_an_entry_without_a_source(body, unsourced):
    names, found = rule_sources("RULES = {\n" + body + "}\n")
    assert found == unsourced
    assert names == re.findall(r'"([^"]+)":', body)


@pytest.mark.parametrize("text, message", [
    ('RULE = {\n    "a.b": 0.1,    # m1.6\n}\n', "no RULES table"),
    ('RULES = {\n    "a.b": 0.1,    # m1.6\n', "not closed"),
    ('RULES = {\n    "a.b": 0.1, "c.d": 0.2,    # m1.6\n}\n', "unparsed line"),
    ('RULES = {\n    "a.b": rule("m1.6"),\n}\n', "unparsed line"),
])
def test_rule_sources_fail_on_a_garbled_table(text, message):
    with pytest.raises(ValueError, match=message):
        rule_sources(text)


# ============================================================================
# Devices
# ============================================================================

@pytest.mark.parametrize("name", sorted(tech.DEVICES))
def test_device_limits_are_on_grid(name):
    limits = tech.device(name)
    assert limits["type"] in ("n", "p")
    draw.on_grid(limits["min_w"], "min_w")
    draw.on_grid(limits["min_l"], "min_l")


def test_thick_oxide_limits():
    for name in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
        assert tech.device(name)["min_w"] == 0.42
        assert tech.device(name)["min_l"] == 0.50
    assert tech.device("sky130_fd_pr__nfet_05v0_nvt")["min_l"] == 0.90


@pytest.mark.parametrize("name", ["nokit_nfet", "sky130_fd_pr__nfet_01v8", ""])
def test_device_rejects_an_unknown_name(name):
    with pytest.raises(ValueError, match=f"unknown device '{name}'"):
        tech.device(name)

# ----------------------------------------------------------------------------
# s2model.py   conduction model against the extracted pixel
# ----------------------------------------------------------------------------
"""Command bench of the s2_model row, run by signoff once per corner.

Prints err_pct, the worst deviation of licop.s2model from the transients of
V(N1) and V(N2) in percent of the difference at the model's start, and the
inputs of the model under other names. Exits non-zero when a simulation or a
waveform fails.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import schematic, spice, storage, s2model  # noqa: E402

CELL = "pixel8t"
SWITCH = "XS2"
DECK = ROOT / "benches" / "s2model.sp"
# waveform file and S2 edge of each transient of the deck
EDGES = {"fast": ("fast.txt", 0.1e-9), "slow": ("slow.txt", 10e-9)}

# pixel ports as the sequence wires them, and the line levels during the
# reset read just before S2 closes
PORTS = ["rst", "tg", "pc", "s1", "s2", "sel", "col", "vdd", "0", "pd"]
RST_LOW = 2.1
SINK = [f".include {ROOT / 'benches' / 'column_sink.inc'}"]


class BenchError(RuntimeError):
    """A run whose figure cannot be trusted."""


# ============================================================================
# Transient
# ============================================================================

def transient(header, netlist, folder):
    """Runs the redistribution deck and returns its held levels and checks."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.include\s+(\S+)",
                  lambda match: f".include {(DECK.parent / match.group(1)).resolve()}", text)
    lines = text.splitlines()
    deck = "\n".join([lines[0], f".include {netlist.resolve()}", *lines[1:]])
    deck = spice.compose(deck, header=header)

    # the half-range search prints its measures on every pass, and the last
    # values are those of the deck's own final run
    wanted = ["fdreset", "range", "reached", "n1", "n2"]
    return spice.run(deck, wanted, folder=folder, repeats=True, seed=None)


def check_sequence(figures):
    problems = []
    if figures["fdreset"] < 2.0:
        problems.append("FD reset level below 2.0 V")
    if figures["range"] < 0.2:
        problems.append("X reset level leaves under 0.2 V of range")
    if abs(figures["reached"] - 1) > 0.02:
        problems.append("signal off its half-range target by over 2 %")
    if figures["n2"] - figures["n1"] < 0.02:
        problems.append("held differential under 20 mV before S2 closes")
    if problems:
        raise BenchError("sequence check: " + "; ".join(problems))


# ============================================================================
# Model inputs
# ============================================================================

def storage_capacitance(header, netlist, figures, vdd, folder):
    """C1 and C2 in F from an AC run at the levels held before S2 closes."""
    lines = {"rst": RST_LOW, "tg": 0.0, "pc": 0.0, "s1": 0.0, "s2": 0.0, "sel": vdd,
             "vdd": vdd, "pd": 2.0}
    held = {"n1": figures["n1"], "n2": figures["n2"]}
    found = storage.capacitances(netlist.read_text(), CELL, PORTS, held, lines,
                                 folder=folder, extra=SINK, header=header)
    return found["n1"], found["n2"]


def lone_switch():
    """Instance line of M_S2 at the schematic's size, on nets drain, gate,
    source and a grounded bulk."""
    device = schematic.load(CELL).device(SWITCH)
    params = " ".join(f"{key}={value:g}" for key, value in device.params.items())
    return f"XS2 drain gate source 0 {device.model} {params}"


def lone(header, title, sources, control, figure, folder):
    """Runs a lone M_S2 between sources and returns the positive figure
    that the control lines print."""
    deck = "\n".join([title, lone_switch(), *sources, ".control", *control,
                      f"print {figure}", ".endc", ".end"])
    # the header holds the seed
    value = spice.run(spice.compose(deck, header=header), [figure], folder=folder,
                      seed=None)[figure]
    if value <= 0:
        raise BenchError(f"{title}: {figure} came out as {value:g}")
    return value


def switch_resistance(header, start, vdd, folder):
    """R_S2 in ohm of a lone M_S2 at mid-swing bias.

    The source sits at the mean of the two node levels at the model's start
    and the drain half the initial difference above it, with the gate at VDD.
    """
    middle = (start["v1"] + start["v2"]) / 2
    across = (start["v2"] - start["v1"]) / 2
    sources = [f"VD drain 0 {middle + across:.6f}", f"VG gate 0 {vdd}",
               f"VS source 0 {middle:.6f}"]
    control = ["op", f"let r = {across:.6f} / (-i(vd))"]
    return lone(header, "lone M_S2 at mid-swing bias", sources, control, "r", folder)


def switch_charge(header, level, vdd, edge, folder):
    """Charge in C that a lone M_S2 draws from its terminals as its gate
    rises to VDD in edge s, with drain and source both held at level.

    Both terminals sit at one level, so no conduction current mixes with the
    channel and overlap charge.
    """
    stop = 3e-9 + edge
    sources = [f"VD drain 0 {level:.6f}", f"VS source 0 {level:.6f}",
               f"VG gate 0 PWL(0 0 1n 0 {1e-9 + edge:g} {vdd})"]
    control = [f"tran 1p {stop:g}",
               f"meas tran qdrain integ i(vd) from=0 to={stop:g}",
               f"meas tran qsource integ i(vs) from=0 to={stop:g}",
               "let q = qdrain + qsource"]
    return lone(header, "lone M_S2 channel charge", sources, control, "q", folder)


# ============================================================================
# Comparison
# ============================================================================

def compare(waves, capacitance, header, vdd, folder):
    """Model against one transient; returns (error in %, start, R)."""
    start = s2model.conduction_start(waves["time"], waves["v(s2)"], vdd,
                                     waves["v(xdut.n1)"], waves["v(xdut.n2)"])
    resistance = switch_resistance(header, start, vdd, folder)
    window = slice(start["first"], start["last"] + 1)
    time = waves["time"][window] - start["time"]
    model = s2model.voltages(time, *capacitance, resistance, start["v1"], start["v2"])
    simulated = (waves["v(xdut.n1)"][window], waves["v(xdut.n2)"][window])
    error = s2model.deviation_pct(np.stack(model), np.stack(simulated),
                                  start["v2"] - start["v1"])
    return error, start, resistance


def predicted_start(waves, capacitance, header, vdd, edge, folder):
    """Model started before the edge, lifted by the lone device's charge.

    Returns the deviation in % of the measured start difference, and the
    measured and predicted lift of the nodes in V.
    """
    start = s2model.conduction_start(waves["time"], waves["v(s2)"], vdd,
                                     waves["v(xdut.n1)"], waves["v(xdut.n2)"])
    low = np.flatnonzero(waves["v(s2)"][:start["first"]] <= 1e-3)
    if len(low) == 0:
        raise BenchError("the S2 gate is never low before the redistribution")
    before = int(low[-1])
    v1 = waves["v(xdut.n1)"][before]
    v2 = waves["v(xdut.n2)"][before]
    measured = (start["v1"] - v1 + start["v2"] - v2) / 2

    charge = switch_charge(header, (v1 + v2) / 2, vdd, edge, folder / "charge")
    lift = charge / sum(capacitance)
    resistance = switch_resistance(header, {"v1": v1 + lift, "v2": v2 + lift}, vdd,
                                   folder / "resistance")
    window = slice(start["first"], start["last"] + 1)
    time = waves["time"][window] - start["time"]
    model = s2model.voltages(time, *capacitance, resistance, v1 + lift, v2 + lift)
    simulated = (waves["v(xdut.n1)"][window], waves["v(xdut.n2)"][window])
    error = s2model.deviation_pct(np.stack(model), np.stack(simulated),
                                  start["v2"] - start["v1"])
    return error, measured, lift


def main():
    folder = Path(spice.setting("SIGNOFF_DIR"))
    header = spice.path_setting("SIGNOFF_HEADER")
    netlist = spice.path_setting("SIGNOFF_NETLIST")
    vdd = spice.number(spice.setting("SIGNOFF_VDD"))

    figures = transient(header, netlist, folder / "tran")
    check_sequence(figures)
    capacitance = storage_capacitance(header, netlist, figures, vdd, folder / "ac")
    print(f"c1_ff = {capacitance[0] * 1e15:.4f}")
    print(f"c2_ff = {capacitance[1] * 1e15:.4f}")

    errors = []
    for edge, (name, rise) in EDGES.items():
        waves = s2model.read_waveforms(folder / "tran" / name,
                                       ["v(xdut.n1)", "v(xdut.n2)", "v(s2)"])
        error, start, resistance = compare(waves, capacitance, header, vdd,
                                           folder / f"lone_{edge}")
        tau = s2model.time_constant(*capacitance, resistance)
        print(f"start_{edge}_mv = {(start['v2'] - start['v1']) * 1e3:.3f}")
        print(f"r_{edge}_kohm = {resistance / 1e3:.3f}")
        print(f"tau_{edge}_ns = {float(tau) * 1e9:.4f}")
        print(f"err_{edge}_pct = {error:.4f}")
        errors.append(error)

        # cross-check of the start, not part of the row
        if edge == "fast":
            error, measured, lift = predicted_start(waves, capacitance, header, vdd, rise,
                                                    folder / "predicted")
            print(f"lift_mv = {measured * 1e3:.3f}")
            print(f"lift_predicted_mv = {lift * 1e3:.3f}")
            print(f"err_predicted_pct = {error:.4f}")
    print(f"err_pct = {max(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, storage.StorageError, s2model.ModelError,
            schematic.SchematicError, OSError) as error:
        print(f"s2model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

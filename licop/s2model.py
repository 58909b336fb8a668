# ----------------------------------------------------------------------------
# s2model.py   RC model of M_S2 conducting between C1 and C2
# ----------------------------------------------------------------------------
"""First-order model of charge sharing through M_S2.

The storage pair is two capacitors joined by the resistance of M_S2, as in
the circuit of Fig. 10 of "Signal attenuation in 8T global shutter CIS"
(Section 3.3). Eq. 17 of that section assumes C1 = C2, so each node here is
charged over its own capacitance, which gives Eqs. 18 and 19 with tau/(R C1)
and tau/(R C2). The CDS output follows from Eqs. 18 and 19 and not from
Eq. 20, whose parenthesis is misplaced.

Times are in s from the start of conduction, capacitances in F, the
resistance in ohm and voltages in V. Every function takes numpy arrays that
broadcast against each other.
"""

import math

import numpy as np

from licop import spice


class ModelError(ValueError):
    """Input that the model or the comparison cannot use."""


# ============================================================================
# Input checks
# ============================================================================

def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _positive(name, value):
    array = _finite(name, value)
    if np.any(array <= 0):
        raise ModelError(f"{name} must be positive, got {array[array <= 0].flat[0]:g}")
    return array


def _times(value):
    array = _finite("time", value)
    if np.any(array < 0):
        raise ModelError("the model starts at t = 0 and takes no earlier time")
    return array


def _shape(**arrays):
    try:
        return np.broadcast_shapes(*(array.shape for array in arrays.values()))
    except ValueError:
        shapes = ", ".join(f"{name} {array.shape}" for name, array in arrays.items())
        raise ModelError(f"mismatched array shapes: {shapes}") from None


def _inputs(time, c1, c2, resistance, v1, v2):
    arrays = {
        "time": _times(time),
        "c1": _positive("c1", c1),
        "c2": _positive("c2", c2),
        "resistance": _positive("resistance", resistance),
        "v1": _finite("v1", v1),
        "v2": _finite("v2", v2),
    }
    _shape(**arrays)
    return arrays.values()


# ============================================================================
# Model
# ============================================================================

def time_constant(c1, c2, resistance):
    """tau = R C1 C2 / (C1 + C2), Eq. 12."""
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    resistance = _positive("resistance", resistance)
    _shape(c1=c1, c2=c2, resistance=resistance)
    return resistance * c1 * c2 / (c1 + c2)


def voltages(time, c1, c2, resistance, v1, v2):
    """VC1(t) and VC2(t), Eqs. 18 and 19 with each node on its own capacitance.

    v1 and v2 are the node voltages at t = 0 (Eq. 14).
    """
    time, c1, c2, resistance, v1, v2 = _inputs(time, c1, c2, resistance, v1, v2)
    tau = resistance * c1 * c2 / (c1 + c2)
    moved = (v2 - v1) * tau / resistance * (1 - np.exp(-time / tau))
    return v1 + moved / c1, v2 - moved / c2


def current(time, c1, c2, resistance, v1, v2):
    """Loop current from C2 into C1 through R_S2, Eq. 16."""
    time, c1, c2, resistance, v1, v2 = _inputs(time, c1, c2, resistance, v1, v2)
    tau = resistance * c1 * c2 / (c1 + c2)
    return (v2 - v1) / resistance * np.exp(-time / tau)


def cds(time, c1, c2, resistance, v1, v2, gain=1.0):
    """CDS output, gain times VC2(t) - VC1(t).

    gain is the product of the gains after the storage nodes (A2 in the
    study). The difference decays as exp(-t/tau) for any C1 and C2.
    """
    gain = _finite("gain", gain)
    first, second = voltages(time, c1, c2, resistance, v1, v2)
    return gain * (second - first)


# ============================================================================
# Comparison with a transient
# ============================================================================

def deviation_pct(model, simulated, initial):
    """Worst |model - simulated| as a percentage of the initial difference.

    model and simulated are arrays of one shape (several waveforms may be
    stacked), and initial is VC2 - VC1 at the start.
    """
    model = _finite("model", model)
    simulated = _finite("simulated", simulated)
    if model.shape != simulated.shape:
        raise ModelError(f"mismatched array shapes: model {model.shape}, "
                         f"simulated {simulated.shape}")
    initial = float(initial)
    if not math.isfinite(initial) or initial == 0:
        raise ModelError(f"an initial difference of {initial!r} V scales nothing")
    return float(np.max(np.abs(model - simulated)) / abs(initial) * 100)


def within(deviation, limit):
    """True if a deviation in percent is at most the limit."""
    for name, value in (("deviation", deviation), ("limit", limit)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"the {name} {value!r} is not a percentage")
    return deviation <= limit


def conduction_start(time, gate, high, v1, v2, tolerance=1e-3, points=20):
    """Start and end of the model's window in a transient.

    The window is the last run of samples with the gate of M_S2 within
    tolerance of its high level, from the end of the rising edge to the last
    sample before the falling edge. Returns the first and last index, the
    start time and the node voltages there (Eq. 14).
    """
    time = _finite("time", time)
    gate = _finite("gate", gate)
    v1 = _finite("v1", v1)
    v2 = _finite("v2", v2)
    if not time.shape == gate.shape == v1.shape == v2.shape or time.ndim != 1:
        raise ModelError(f"mismatched array shapes: time {time.shape}, gate {gate.shape}, "
                         f"v1 {v1.shape}, v2 {v2.shape}")

    on = gate >= high - tolerance
    if not np.any(on):
        raise ModelError(f"the gate never reaches {high:g} V")
    last = int(np.flatnonzero(on)[-1])
    if last == len(on) - 1:
        raise ModelError("the gate is still high at the end of the record")
    off = np.flatnonzero(~on[:last])
    if len(off) == 0:
        raise ModelError("the gate is high from the start of the record")
    first = int(off[-1]) + 1
    if last - first + 1 < points:
        raise ModelError(f"the gate is high for {last - first + 1} samples, "
                         f"fewer than {points}")
    if v2[first] == v1[first]:
        raise ModelError("the nodes start level, so there is nothing to redistribute")
    return {"first": first, "last": last, "time": float(time[first]),
            "v1": float(v1[first]), "v2": float(v2[first])}


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict of arrays under "time" and the names asked for.

    A missing file, a missing column, a row that does not read as numbers
    or a time that does not rise raises ModelError.
    """
    try:
        time, vectors = spice.read_table(path, "time")
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    columns = {name.lower(): vector for name, vector in vectors.items()}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"the time column of {path} does not rise")
    return {"time": time, **{name: columns[name.lower()] for name in names}}

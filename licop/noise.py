# ----------------------------------------------------------------------------
# noise.py   kT/C, thermal noise, trnoise sizing and spectra
# ----------------------------------------------------------------------------
"""Thermal noise figures, trnoise sizing, .noise spectra and netlist edits.

Densities are one-sided, in V/sqrt(Hz) as ngspice's .noise prints them, and
power densities in V2/Hz or A2/Hz. Temperatures are in degrees Celsius.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from licop import spice

BOLTZMANN    = 1.380649e-23
ZERO_CELSIUS = 273.15

# standard errors allowed between the trnoise and .noise rms
SIGMAS = 4.0

# ngspice seeds the pool that trnoise draws from with its own process id,
# before any rndseed or .option seed is read, so every run that uses trnoise
# starts as the first process of a new PID namespace. --kill-child ends
# ngspice too if the runner kills unshare on a time-out.
FIXED_PID = ("unshare", "--pid", "--fork", "--kill-child")


class NoiseError(ValueError):
    """A noise figure, spectrum or netlist that cannot be used."""


# ============================================================================
# Thermal figures
# ============================================================================

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NoiseError(f"the {what} {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"the {what} must be positive and finite, not {value!r}")
    return float(value)


def kelvin(temp):
    """Absolute temperature of temp in degrees Celsius."""
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise NoiseError(f"the temperature {temp!r} is not a finite number")
    if temp <= -ZERO_CELSIUS:
        raise NoiseError(f"{temp} C is not above absolute zero")
    return temp + ZERO_CELSIUS


def ktc(capacitance, temp):
    """rms voltage in V of kT/C on capacitance F."""
    return math.sqrt(BOLTZMANN * kelvin(temp) / _positive(capacitance, "capacitance"))


def thermal_voltage(resistance, temp):
    """One-sided 4kTR in V2/Hz of a resistor of resistance ohm."""
    return 4 * BOLTZMANN * kelvin(temp) * _positive(resistance, "resistance")


def thermal_current(resistance, temp):
    """One-sided 4kT/R in A2/Hz, the Norton form of thermal_voltage."""
    return 4 * BOLTZMANN * kelvin(temp) / _positive(resistance, "resistance")


def trnoise_amplitude(power, step):
    """rms NA of trnoise(NA step 0 0) whose one-sided density is power.

    trnoise draws NA afresh every step and interpolates linearly, so its
    one-sided density is 2 NA2 step well below 1/step.
    """
    return math.sqrt(_positive(power, "power density") / (2 * _positive(step, "time step")))


def trnoise_shape(frequency, step):
    """Density of trnoise relative to its low-frequency value, sinc^4."""
    _positive(step, "time step")
    return numpy.sinc(numpy.asarray(frequency, dtype=float) * step) ** 4


# ============================================================================
# Samples
# ============================================================================

def _samples(samples):
    values = numpy.asarray(samples, dtype=float).ravel()
    if values.size == 0:
        raise NoiseError("no samples")
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError("a sample is not finite")
    return values


def rms(samples):
    """Root mean square of the samples."""
    values = _samples(samples)
    return float(numpy.sqrt(numpy.mean(values ** 2)))


def spread(samples):
    """rms of the samples about their own mean."""
    values = _samples(samples)
    if values.size < 2:
        raise NoiseError("one sample has no spread")
    return rms(values - values.mean())


# ============================================================================
# Spectra
# ============================================================================

def _spectrum(frequency, density):
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError("frequency and density must be two vectors of one length")
    if frequency.size < 2:
        raise NoiseError("a spectrum needs at least two points")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rising")
    if numpy.any(density < 0):
        raise NoiseError("a noise density is negative")
    return frequency, density


def _segments(frequency, power):
    """Integral of power over each interval, each taken as a power law."""
    low, high = frequency[:-1], frequency[1:]
    first, second = power[:-1], power[1:]
    ratio = numpy.log(high / low)
    areas = 0.5 * (first + second) * (high - low)
    both = (first > 0) & (second > 0)
    slope = numpy.zeros_like(ratio)
    slope[both] = numpy.log(second[both] / first[both]) / ratio[both]
    flat = both & (numpy.abs(slope + 1) < 1e-9)
    steep = both & ~flat
    areas[flat] = first[flat] * low[flat] * ratio[flat]
    exponent = slope[steep] + 1
    areas[steep] = first[steep] * low[steep] * numpy.expm1(exponent * ratio[steep]) / exponent
    return areas


def integrate(frequency, density):
    """Integral in V2 of density squared over the frequencies given.

    Each interval is integrated as the power law through its end points,
    which is exact for white, 1/f and single-pole roll-off on a log grid.
    """
    frequency, density = _spectrum(frequency, density)
    return float(numpy.sum(_segments(frequency, density ** 2)))


def independent_samples(frequency, density, duration):
    """Independent samples in a record of duration s of this noise.

    The variance of a record's mean square is (1/duration) times the
    integral of the squared power density, and N independent samples give
    2 sigma^4/N, so N = 2 duration (int S df)^2 / int S^2 df.
    """
    frequency, density = _spectrum(frequency, density)
    duration = _positive(duration, "record length")
    power = density ** 2
    total = numpy.sum(_segments(frequency, power))
    square = numpy.sum(_segments(frequency, power ** 2))
    if total <= 0 or square <= 0:
        raise NoiseError("the spectrum holds no noise")
    return float(2 * duration * total ** 2 / square)


def tolerance(samples, sigmas=SIGMAS):
    """Relative tolerance on an rms from this many independent samples.

    The standard error of an rms from N independent normal samples is
    1/sqrt(2 N) of it.
    """
    samples = _positive(samples, "number of samples")
    return _positive(sigmas, "number of standard errors") / math.sqrt(2 * samples)


def agree(transient, analysis, samples, sigmas=SIGMAS):
    """True if a transient rms is within tolerance(samples) of the .noise rms."""
    transient = _positive(transient, "transient rms")
    analysis = _positive(analysis, ".noise rms")
    return abs(transient - analysis) <= tolerance(samples, sigmas) * analysis


def read_table(path, scale):
    """Scale and vectors of a file that wrdata wrote (spice.read_table)."""
    try:
        return spice.read_table(path, scale)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def read_spectrum(path):
    """Frequencies and densities of a .noise spectrum that wrdata wrote."""
    frequency, spectra = read_table(path, "frequency")
    if not spectra:
        raise NoiseError(f"{path} holds no density")
    for density in spectra.values():
        _spectrum(frequency, density)
    return frequency, spectra


# ============================================================================
# Netlist
# ============================================================================

@dataclass(frozen=True)
class Device:
    """One four-terminal subcircuit instance of a cell, nets in lower case."""
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str


def _body(text, cell):
    lines = text.splitlines()
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise NoiseError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    end = next((number for number in range(starts[0] + 1, len(lines))
                if lines[number].lower().startswith(".ends")), None)
    if end is None:
        raise NoiseError(f"the subcircuit {cell} has no .ends")
    return lines, starts[0], end


def devices(text, cell, model):
    """Every instance of model in the subcircuit cell, in netlist order."""
    lines, start, end = _body(text, cell)
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        if model not in words:
            continue
        if len(words) < 6 or words[5] != model:
            raise NoiseError(f"cannot read {line.strip()!r} as a {model}")
        found.append(Device(words[0].lower(), *(word.lower() for word in words[1:5]), model))
    return found


def switch(text, cell, model, gate):
    """The one device of the cell whose gate is the net gate."""
    found = [device for device in devices(text, cell, model) if device.gate == gate.lower()]
    if len(found) != 1:
        raise NoiseError(f"{cell} holds {len(found)} devices gated by {gate}, not one")
    return found[0]


def replace(text, cell, resistances):
    """The netlist with each named device of cell replaced by a resistor.

    resistances maps an instance name to ohms. The resistor joins the
    device's drain and source, and takes the instance's name after R.
    """
    lines, start, end = _body(text, cell)
    given = {name.lower(): name for name in resistances}
    left = {name.lower(): _positive(value, f"resistance of {name}")
            for name, value in resistances.items()}
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].lower() not in left:
            continue
        if len(words) < 4:
            raise NoiseError(f"the device line {lines[number].strip()!r} is too short")
        if number + 1 < end and lines[number + 1].startswith("+"):
            raise NoiseError(f"the device {words[0]} continues on the next line")
        ohms = left.pop(words[0].lower())
        lines[number] = f"R{words[0]} {words[1]} {words[3]} {ohms:.6g}"
    if left:
        names = sorted(given[name] for name in left)
        raise NoiseError(f"{cell} has no device {', '.join(names)}")
    return "\n".join(lines) + "\n"


def insert(text, cell, extra):
    """The netlist with lines added to cell just before its .ends."""
    if not extra:
        raise NoiseError("no lines to insert")
    lines, _, end = _body(text, cell)
    lines[end:end] = list(extra)
    return "\n".join(lines) + "\n"

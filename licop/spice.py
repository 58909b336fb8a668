# ----------------------------------------------------------------------------
# spice.py   batch ngspice runner
# ----------------------------------------------------------------------------
"""Runs one ngspice deck in batch mode in its own folder and reads its figures.

A figure is a line "name = number" in the log. A run that cannot be trusted
raises SpiceError rather than return part of its figures.
"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# ============================================================================
# Run settings
# ============================================================================

SEED       = 1
TIMEOUT    = 600
OPTIONS    = "gmin=1e-15"
ITERATIONS = "itl1=100 itl2=50 itl4=10"

# The Newton limits are written into every run so that a hard point ends by
# count. ngspice has no cap on transient points, so a deck bounds them with
# its step and tmax, and the subprocess timeout is only the last guard.

# These follow the .spiceinit that signoff writes, so both read the kit alike.
# The kit needs ngbehavior=hsa for its nf and w, and one thread is used
# because runs share the cores in CI.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
VALUE = re.compile(r"^(\S+)((?:\s+\w+=\s*\S+)*)$")
ERROR = re.compile(r"\berror\b|\baborted\b|timestep too small", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\S*\s.*\bfailed\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A simulation that did not run, or whose figures cannot be trusted."""


# ============================================================================
# Deck pieces
# ============================================================================

def setting(name):
    """A variable that signoff sets for a command bench; fails when it is unset."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; signoff sets it for a command bench")
    return value


def path_setting(name):
    """A file that signoff names for a command bench; fails when it is missing."""
    path = Path(setting(name))
    if not path.is_file():
        raise SpiceError(f"{name} names {path}, which is missing")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise SpiceError(f"the sky130 model library {library} is missing")
    return Path(root)


def models(corner):
    """Return the lines of the kit's combined library section for a corner.

    The section is written out with its includes made absolute, because
    ngspice takes about 8 s to find a section through .lib in the combined
    file and well under 1 s to read the same includes directly.
    """
    library = pdk_root() / LIBRARY
    text = library.read_text()
    sections = re.findall(r"^\.lib\s+(\S+)\s*$", text, re.MULTILINE)
    if corner not in sections:
        raise SpiceError(f"the model library has no section {corner!r}")
    body = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\s+{re.escape(corner)}\s*$",
                     text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise SpiceError(f"the model library's section {corner!r} has no .endl")
    lines = [f"* {library} section {corner}"]
    for line in body.group(1).splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include:
            path = library.parent / include.group(1)
            if not path.is_file():
                raise SpiceError(f"the model library's section {corner!r} includes "
                                 f"{path}, which is missing")
            line = f".include {path}"
        elif re.match(r"^\.lib\b", line):
            raise SpiceError(f"the model library's section {corner!r} holds a nested .lib")
        lines.append(line)
    return "\n".join(lines)


def cell(name):
    """Return the .include line of cells/NAME.spice."""
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        raise SpiceError(f"no schematic {path}")
    return f".include {path}"


def compose(deck, corner="tt", temp=27, cells=(), params=None, options=OPTIONS, header=None):
    """Put models, cells, temperature and parameters under the deck's title.

    The default options follow the [spice] options of the signoff
    configurations, so a run here matches a signoff run of the same deck.
    A header file, such as the one that signoff gives a command bench, holds
    the models, temperature, options and parameters itself, and takes the
    place of corner, temp, params and options.
    """
    lines = deck.splitlines()
    if not lines:
        raise SpiceError("empty deck")

    if header is not None:
        path = Path(header)
        if not path.is_file():
            raise SpiceError(f"no header file {path}")
        top = [f".include {path.resolve()}"] + [cell(name) for name in cells]
        return "\n".join([lines[0], *top, *lines[1:]]) + "\n"

    top = [models(corner)]
    top += [cell(name) for name in cells]
    top.append(f".temp {temp}")
    for name, value in (params or {}).items():
        top.append(f".param {name}={value}")
    if options:
        top.append(f".option {options}")

    return "\n".join([lines[0], *top, *lines[1:]]) + "\n"


def bench(name):
    """Return the text of benches/NAME.sp."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SpiceError(f"no bench {path}")
    return path.read_text()


# ============================================================================
# Reading the log
# ============================================================================

def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"the value {text!r} is not finite")
    return value


def parse(log, figures=(), repeats=False):
    """Return every "name = number" of a log as a dict.

    Raises on a failed measure, an ngspice error, a garbled figure line, a
    requested figure that is absent, and a repeated figure unless repeats is
    true (a search that prints its measures on every pass), when the last
    value is kept.
    """
    lines = log.splitlines()

    # A failed meas also prints an error line, so it is looked for first to
    # give the more useful message.
    for line in lines:
        if FAILED_MEASURE.search(line):
            raise SpiceError(f"a measure failed: {line.strip()}")
    for line in lines:
        if ERROR.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")

    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        if rest.lower().startswith("failed"):
            raise SpiceError(f"the measure {name} failed")

        # ngspice closes a batch run with lines such as "Stack = 0 bytes.",
        # so a line of another shape is garbled only under a requested name.
        # A meas with trig and targ appends "targ= ... trig= ..." to its value.
        value = VALUE.match(rest)
        if not value:
            if name in figures:
                raise SpiceError(f"garbled figure line: {line.strip()}")
            continue

        if name in values and not repeats:
            raise SpiceError(f"the figure {name} is printed twice")
        values[name] = number(value.group(1))

    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return values


def read_table(path, scale):
    """Scale and vectors of a file that wrdata wrote, as numpy arrays.

    The file must be written with wr_singlescale and wr_vecnames set, so it
    holds one line of vector names, the scale first, and then one line per
    point.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path} holds fewer than two points")
    names = lines[0]
    if names[0] != scale:
        raise SpiceError(f"{path} does not start with the scale {scale}")
    vectors = [name for name in names[1:] if name != scale]
    if len(set(vectors)) != len(vectors):
        raise SpiceError(f"{path} names a vector twice")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SpiceError(f"{path} line {number} holds {len(words)} values "
                             f"for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"{path} line {number} is garbled") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SpiceError(f"{path} holds a value that is not finite")
    vectors = {name: table[:, column] for column, name in enumerate(names)
               if column and name != scale}
    return table[:, 0], vectors


# ============================================================================
# Running
# ============================================================================

def run(deck, figures=(), folder=None, seed=SEED, ngspice="ngspice", timeout=TIMEOUT,
        repeats=False, launcher=()):
    """Run a deck with ngspice -b and return its figures.

    The folder is made if needed and holds run.sp, .spiceinit and run.log.
    Without a folder, each run gets a fresh one under the system's temporary
    directory. A seed of None writes no .option seed, for a deck whose
    header holds its own. launcher is a command that ngspice is started
    under, such as unshare.
    """
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"ngspice not found: {ngspice}")
    launcher = list(launcher)
    if launcher:
        found = shutil.which(launcher[0])
        if found is None:
            raise SpiceError(f"{launcher[0]} not found, so ngspice cannot be started under it")
        launcher[0] = found

    lines = deck.splitlines()
    if not lines:
        raise SpiceError("empty deck")

    if folder is None:
        folder = Path(tempfile.mkdtemp(prefix="licop-spice-"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The seed must be a netlist option. ngspice ignores rndseed and option
    # seed from .spiceinit for agauss in parameters.
    settings = f".option {ITERATIONS}" if seed is None else f".option seed={seed} {ITERATIONS}"
    text = "\n".join([lines[0], settings, *lines[1:]]) + "\n"
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        result = subprocess.run(
            [*launcher, executable, "-b", "run.sp"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError(f"ngspice not found: {executable}") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None

    log = result.stdout
    (folder / "run.log").write_text(log)

    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}:\n{tail}")

    return parse(log, figures, repeats)


# ============================================================================
# Comparison
# ============================================================================

def agrees(value, reference, tolerance):
    """True if value is within a relative tolerance of a non-zero reference."""
    for quantity in (value, reference, tolerance):
        if not math.isfinite(quantity):
            raise ValueError(f"cannot compare the non-finite value {quantity}")
    if reference == 0:
        raise ValueError("the reference is zero")
    return abs(value - reference) <= tolerance * abs(reference)

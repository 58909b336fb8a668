# ----------------------------------------------------------------------------
# ktc.py   sampled kT/C noise of the pixel's CDS difference
# ----------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

# signoff runs the bench with whatever python3 is first on PATH, so the
# clone's own licop is put ahead of any installed copy
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import noise, spice, storage  # noqa: E402

BENCHES = ROOT / "benches"
CELL    = "pixel8t"
PROBE   = "pixel8t_probe"
NFET    = "sky130_fd_pr__nfet_g5v0d10v5"
PROBED  = ["fd", "x", "n1", "n2"]
LEVELS  = ("fd", "pd", "x", "n1", "n2")

# ============================================================================
# Settings
# ============================================================================

STEP      = 0.25e-9      # trnoise update and transient step, s
RUNS      = 32           # noisy transients of the sequence
HOLD      = 9.5e-6       # held differential read, PC low from 9.06 us, s
SETTLE    = 0.2e-6       # static record start, s
RECORD    = 8e-6         # static record length, s
BAND      = (1e3, 10e9)  # .noise band, Hz
PER_DEC   = 20
SPOT      = 10e3         # X source sized here, Hz
GATE_STEP = 0.02         # conductance table step, V
TRANSFER  = 7e-6         # X source takes the signal phase's size from here, s
OUTSIDE   = 10e-9        # transient step outside the noise windows, s
LEAD      = 50e-9        # sources altered in this long before a window, s
WINDOWS   = ((5.8e-6, 5.96e-6), (8.8e-6, 8.96e-6))


@dataclass(frozen=True)
class Phase:
    name:    str
    time:    float       # levels read just before the sampling switch opens
    output:  str         # node that the phase samples
    sampler: str         # gate line of the switch that opens
    closed:  tuple       # gate lines of the conducting switches


PHASES = (
    Phase("reset",  5.89e-6, "n2", "s2", ("s1", "s2")),
    Phase("signal", 8.89e-6, "n1", "s1", ("s1",)),
)


class BenchError(RuntimeError):
    """A run whose figures cannot be trusted."""


@dataclass
class Bench:
    folder:  Path
    header:  Path
    netlist: Path
    text:    str
    temp:    float
    vdd:     float


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return Bench(Path(os.environ["SIGNOFF_DIR"]).resolve(),
                 Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                 netlist, netlist.read_text(), temp, vdd)


def run(bench, lines, folder, figures=(), fixed=False):
    """Run deck lines under the signoff header, which holds the seed."""
    text = spice.compose("\n".join(lines), header=bench.header)
    launcher = noise.FIXED_PID if fixed else ()
    return spice.run(text, figures, folder=bench.folder / folder, seed=None,
                     launcher=launcher)


def params(**values):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def wrdata(path, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {vectors}"]


def switch(bench, line):
    return noise.switch(bench.text, CELL, NFET, line)


def gds(device):
    return f"@m.xdut.{device.name}.m{NFET}[gds]"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ============================================================================
# Sequence levels
# ============================================================================

def levels(bench):
    """Levels of the noise-free sequence just before each sample."""
    lines = ["ktc levels", f".include {bench.netlist}",
             f".include {BENCHES / 'pixel_sequence.inc'}",
             ".param iph=0 pulse=0 tread=20u", ".control", "tran 1n 9.5u 0 10n"]
    names = []
    for phase in PHASES:
        for node in LEVELS:
            net = "pd" if node == "pd" else f"xdut.{node}"
            lines.append(f"meas tran {node}_{phase.name} find v({net}) at={phase.time:g}")
            names.append(f"{node}_{phase.name}")
    lines += [".endc", ".end"]
    found = run(bench, lines, "levels", names)

    if found["fd_reset"] < 2.0:
        raise BenchError(f"FD resets to {found['fd_reset']:.3f} V, below 2.0 V")
    if found["x_signal"] < 0.9:
        raise BenchError(f"X is at {found['x_signal']:.3f} V before the signal sample, "
                         f"below the 0.9 V knee")
    return {phase.name: {node: found[f"{node}_{phase.name}"] for node in LEVELS}
            for phase in PHASES}


# ============================================================================
# Static phases
# ============================================================================

def held(bench, title, netlist, phase, level):
    lines = [title, f".include {netlist}",
             params(fdlevel=level["fd"], pdlevel=level["pd"],
                    s2line=bench.vdd if "s2" in phase.closed else 0.0),
             f".include {BENCHES / 'ktc_static.inc'}"]
    # N2 floats behind the open M_S2 in the signal phase, so it is held
    if "s2" not in phase.closed:
        lines.append(f"VN2 n2 0 {level['n2']:.9g}")
    return lines


def switches(bench, phase, level, probe):
    """Resistance of each closed switch at its operating point, the
    sampler's conductance against its gate-source voltage, and VPC."""
    closed = {line: switch(bench, line) for line in phase.closed}
    lines = held(bench, f"ktc switches {phase.name}", probe, phase, level)
    lines += [".control", "save all " + " ".join(gds(item) for item in closed.values()),
              "op", "let source = v(x)", "print source", "let vpc = v(vpc)", "print vpc"]
    names = ["source", "vpc"]
    for line, item in closed.items():
        lines += [f"let gds_{line} = {gds(item)}", f"print gds_{line}"]
        names.append(f"gds_{line}")
    lines.append(f"dc v{phase.sampler} 0 {bench.vdd:.6g} {GATE_STEP:g}")
    lines += wrdata("conductance.txt", gds(closed[phase.sampler]))
    lines += [".endc", ".end"]
    folder = f"{phase.name}/switches"
    found = run(bench, lines, folder, names)

    resistances = {}
    for line in phase.closed:
        if found[f"gds_{line}"] <= 0:
            raise BenchError(f"M_{line.upper()} does not conduct in the {phase.name} phase")
        resistances[line] = 1 / found[f"gds_{line}"]

    gate, vectors = noise.read_table(bench.folder / folder / "conductance.txt", "v-sweep")
    if len(vectors) != 1:
        raise BenchError(f"the conductance table of M_{phase.sampler.upper()} holds "
                         f"{len(vectors)} vectors")
    conductance = numpy.maximum(next(iter(vectors.values())), 0.0)
    return resistances, (gate - found["source"], conductance), found["vpc"]


def analysis(bench, phase, level, netlist):
    """.noise of the static phase at its sampled node.

    Returns the spectrum's white part, the white and flicker rms, and the
    density of a current into X that stands for every white source but the
    switches. At SPOT the capacitors are open, so those sources reach the
    output only through the impedance at X.
    """
    output = phase.output
    lines = held(bench, f"ktc noise {phase.name}", netlist, phase, level)
    lines += ["IXP 0 x dc 0 ac 0", ".control", "op",
              f"noise v({output}) vfd dec {PER_DEC} {BAND[0]:g} {BAND[1]:g} 1",
              "print onoise_total", "setplot noise1"]
    lines += wrdata("spectrum.txt", "all")
    # ngspice drops an alter made before the first analysis, so the X probe
    # is driven only after .noise
    lines += ["alter @vfd[acmag] = 0", "alter @ixp[acmag] = 1",
              f"ac lin 1 {SPOT:g} {SPOT:g}", f"let impedance = mag(v({output}))",
              "print impedance", ".endc", ".end"]
    folder = f"{phase.name}/noise"
    found = run(bench, lines, folder, ["onoise_total", "impedance"])

    frequency, spectra = noise.read_spectrum(bench.folder / folder / "spectrum.txt")
    if "onoise_spectrum" not in spectra:
        raise BenchError(f"the {phase.name} spectrum holds no onoise_spectrum")
    total = spectra["onoise_spectrum"] ** 2
    flickers = [density ** 2 for name, density in spectra.items()
                if name.startswith("onoise") and name.endswith("1overf")]
    resistors = [density ** 2 for name, density in spectra.items()
                 if name.startswith("onoise_r") and name.endswith("_thermal")]
    if not flickers:
        raise BenchError(f"the {phase.name} spectrum names no flicker generator")
    if len(resistors) != len(phase.closed):
        raise BenchError(f"the {phase.name} spectrum holds {len(resistors)} resistor "
                         f"generators for {len(phase.closed)} switches")
    flicker = sum(flickers)
    white = numpy.maximum(total - flicker, 0.0)

    whole = math.sqrt(noise.integrate(frequency, numpy.sqrt(total)))
    if not spice.agrees(whole, found["onoise_total"], 0.01):
        raise BenchError(f"the {phase.name} spectrum integrates to {whole:.4g} V against "
                         f"ngspice's {found['onoise_total']:.4g} V")

    others = white - sum(resistors)
    spot = float(numpy.interp(math.log(SPOT), numpy.log(frequency), others))
    if spot <= 0:
        raise BenchError(f"no white noise reaches {output} from X at {SPOT:g} Hz")
    return {
        "frequency": frequency,
        "white":     numpy.sqrt(white),
        "rms":       math.sqrt(noise.integrate(frequency, numpy.sqrt(white))),
        "flicker":   math.sqrt(noise.integrate(frequency, numpy.sqrt(flicker))),
        "current":   spot / found["impedance"] ** 2,
    }


def transient(bench, phase, level, netlist, resistances, current):
    """rms about its mean of the sampled node of the static phase, driven by
    trnoise sources across the switch resistors and into X."""
    lines = held(bench, f"ktc trnoise {phase.name}", netlist, phase, level)
    for line, resistance in resistances.items():
        item = switch(bench, line)
        amplitude = noise.trnoise_amplitude(noise.thermal_current(resistance, bench.temp), STEP)
        lines.append(f"INS_{line} {item.drain} {item.source} "
                     f"trnoise({amplitude:.6g} {STEP:g} 0 0)")
    amplitude = noise.trnoise_amplitude(current, STEP)
    lines.append(f"INS_X 0 x trnoise({amplitude:.6g} {STEP:g} 0 0)")
    lines += [".control", f"save v({phase.output})",
              f"tran {STEP:g} {SETTLE + RECORD:g} {SETTLE:g} {STEP:g}",
              f"linearize v({phase.output})"]
    lines += wrdata("record.txt", f"v({phase.output})")
    lines += [".endc", ".end"]
    folder = f"{phase.name}/trnoise"
    run(bench, lines, folder, fixed=True)

    time, vectors = noise.read_table(bench.folder / folder / "record.txt", "time")
    if len(vectors) != 1 or time[-1] - time[0] < 0.99 * RECORD:
        raise BenchError(f"the {phase.name} trnoise record is incomplete")
    return noise.spread(next(iter(vectors.values())))


# ============================================================================
# Sampling sequence
# ============================================================================

def noisy_netlist(bench, tables, currents, vpc):
    """pixel8t with trnoise sources across M_S1 and M_S2 and into X.

    A switch's source carries 4kT times the switch's conductance at the
    gate-source voltage of the moment, so it fades out as the switch opens.
    The X source follows the PC line and is off once PC is low.
    """
    # ngspice restarts the breakpoint chain of an altered trnoise current
    # source but not of a voltage source, so each noise is a current into 1 ohm
    lines = ["* kT/C bench sources"]
    for name in ("s1", "s2", "x"):
        lines += [f"IKTC_{name} VSS ktc_{name} trnoise(0 1 0 0)",
                  f"RKTC_{name} ktc_{name} VSS 1"]
    for line, (first, second) in (("s1", ("x", "n1")), ("s2", ("n1", "n2"))):
        gate, conductance = tables[line]
        pairs = ", ".join(f"{x:.4f}, {y:.6g}" for x, y in zip(gate, numpy.sqrt(conductance)))
        # pwl extrapolates past its ends, so the argument is clamped
        span = (f"max(min(v({line}) - min(v({first}), v({second})), {gate[-1]:.4f}), "
                f"{gate[0]:.4f})")
        lines += [f"BKTC_{line} {first} {second} I = v(ktc_{line}, VSS) *",
                  f"+ max(pwl({span},", f"+ {pairs}), 0)"]

    per_siemens = noise.thermal_current(1.0, bench.temp)
    reset, signal = (math.sqrt(currents[name] / per_siemens) for name in ("reset", "signal"))
    lines += ["BKTC_x VSS x I = v(ktc_x, VSS) *",
              f"+ (time < {TRANSFER:g} ? {reset:.6g} : {signal:.6g}) *",
              f"+ max(min(v(pc, VSS) / {vpc:.6g}, 1), 0)"]
    return write(bench.folder / "sequence" / "pixel8t_noisy.spice",
                 noise.insert(bench.text, CELL, lines))


def sequence(bench, netlist, runs, folder, quiet=False):
    """Held N1 and N2 of each transient of the sampling sequence.

    The sources are silent outside a window around each sample, because
    a trnoise chain of breakpoints over the whole sequence costs minutes a
    run. They are altered in just before a window, and their chain starts
    at the marker that opens it.
    """
    sources = [f"@i.xdut.iktc_{name}[trnoise]" for name in ("s1", "s2", "x")]
    amplitude = 0 if quiet else noise.trnoise_amplitude(
        noise.thermal_current(1.0, bench.temp), STEP)
    marks = " ".join(f"{start:g} 0" for start, _ in WINDOWS)
    lines = ["ktc sequence", f".include {netlist}",
             f".include {BENCHES / 'pixel_sequence.inc'}",
             ".param iph=0 pulse=0 tread=20u",
             f"VKTC_MARK ktc_mark 0 PWL(0 0 {marks})",
             ".control", "save v(xdut.n1) v(xdut.n2)"]
    names = []
    for number in range(runs):
        if number:
            lines.append("reset")
        lines.append("delete all")
        for start, end in WINDOWS:
            lines += [f"stop when time = {start - LEAD:g}", f"stop when time = {end:g}"]
        lines.append(f"tran {STEP:g} {HOLD + 50e-9:g} 0 {OUTSIDE:g}")
        for _ in WINDOWS:
            lines += [f"alter {source} = [ {amplitude:.6g} {STEP:g} 0 0 ]" for source in sources]
            lines.append("resume")
            lines += [f"alter {source} = [ 0 1 0 0 ]" for source in sources]
            lines.append("resume")
        lines += [f"meas tran n1_{number} find v(xdut.n1) at={HOLD:g}",
                  f"meas tran n2_{number} find v(xdut.n2) at={HOLD:g}"]
        lines += wrdata(f"run{number}.txt", "v(xdut.n1)")
        names += [f"n1_{number}", f"n2_{number}"]
    lines += [".endc", ".end"]
    found = run(bench, lines, folder, names, fixed=True)

    for number in range(runs):
        time, _ = noise.read_table(bench.folder / folder / f"run{number}.txt", "time")
        for start, end in WINDOWS:
            points = numpy.count_nonzero((time > start) & (time < end))
            if points < (end - start) / STEP:
                raise BenchError(f"run {number} took {points} points from {start * 1e6:g} us "
                                 f"to {end * 1e6:g} us, so trnoise set no breakpoints there")
    return (numpy.array([found[f"n1_{number}"] for number in range(runs)]),
            numpy.array([found[f"n2_{number}"] for number in range(runs)]))


# ============================================================================
# Bench
# ============================================================================

def main():
    bench = environment()
    probe = write(bench.folder / "pixel8t_probe.spice", storage.probe(bench.text, CELL, PROBED))
    found = levels(bench)

    # static phases, .noise against trnoise
    tables, currents, failed = {}, {}, []
    for phase in PHASES:
        level = found[phase.name]
        resistances, tables[phase.sampler], vpc = switches(bench, phase, level, probe)
        for line, value in resistances.items():
            figure(f"r_{line}_{phase.name}_kohm", value / 1e3)

        text = noise.replace(probe.read_text(), PROBE,
                             {switch(bench, line).name: value
                              for line, value in resistances.items()})
        netlist = write(bench.folder / phase.name / "pixel8t_resistors.spice", text)
        static = analysis(bench, phase, level, netlist)
        currents[phase.name] = static["current"]
        measured = transient(bench, phase, level, netlist, resistances, static["current"])

        # trnoise holds less than the whole band, so .noise is weighted by its shape
        seen = static["white"] * numpy.sqrt(noise.trnoise_shape(static["frequency"], STEP))
        expected = math.sqrt(noise.integrate(static["frequency"], seen))
        samples = noise.independent_samples(static["frequency"], seen, RECORD)

        node = phase.output
        figure(f"noise_{node}_mv", static["rms"] * 1e3)
        figure(f"flicker_{node}_mv", static["flicker"] * 1e3)
        figure(f"expected_{node}_mv", expected * 1e3)
        figure(f"trnoise_{node}_mv", measured * 1e3)
        figure(f"samples_{node}", samples)
        figure(f"tolerance_{node}_pct", noise.tolerance(samples) * 100)
        if not noise.agree(measured, expected, samples):
            failed.append(f"{node} trnoise {measured * 1e3:.4f} mV against .noise "
                          f"{expected * 1e3:.4f} mV")
    if failed:
        raise BenchError("static trnoise and .noise disagree: " + ", ".join(failed))

    # sampling sequence against its noise-free twin
    netlist = noisy_netlist(bench, tables, currents, vpc)
    quiet_n1, quiet_n2 = sequence(bench, netlist, 1, "sequence/quiet", quiet=True)
    n1, n2 = sequence(bench, netlist, RUNS, "sequence/noisy")
    change = (n2 - n1) - (quiet_n2[0] - quiet_n1[0])
    if len(set(change)) < RUNS:
        raise BenchError("two transients held the same differential, so trnoise "
                         "repeated its values")

    figure("held_mv", (quiet_n2[0] - quiet_n1[0]) * 1e3)
    figure("sampled_n2_mv", noise.rms(n2 - quiet_n2[0]) * 1e3)
    figure("sampled_n1_mv", noise.rms(n1 - quiet_n1[0]) * 1e3)
    figure("offset_mv", float(numpy.mean(change)) * 1e3)
    figure("noise_mv", noise.rms(change) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, noise.NoiseError, storage.StorageError) as problem:
        print(f"ktc: {problem}", file=sys.stderr)
        sys.exit(1)

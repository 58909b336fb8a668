# ----------------------------------------------------------------------------
# test_noise.py   kT/C figures, spectra, trnoise and the ktc bench
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from licop import build, noise, spice
from licop.noise import NoiseError

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).resolve().parent / "cases"
SPECTRUM = CASES / "ktc_spectrum.txt"
TOY      = (CASES / "ktc_switches.spice").read_text()
NFET     = "sky130_fd_pr__nfet_g5v0d10v5"
KT       = noise.BOLTZMANN * 300.15

# ============================================================================
# Thermal figures
# ============================================================================

def test_ktc_by_hand():
    assert noise.ktc(26.5e-15, 27) == pytest.approx(math.sqrt(KT / 26.5e-15), rel=1e-12)
    assert noise.ktc(26.5e-15, 27) == pytest.approx(0.3953e-3, rel=1e-3)


def test_thermal_densities_by_hand():
    assert noise.thermal_voltage(1e5, 27) == pytest.approx(4 * KT * 1e5, rel=1e-12, abs=0)
    assert noise.thermal_current(1e5, 27) == pytest.approx(4 * KT / 1e5, rel=1e-12, abs=0)


def test_kelvin_just_above_absolute_zero():
    assert noise.kelvin(-273.14) == pytest.approx(0.01)
    with pytest.raises(NoiseError, match="absolute zero"):
        noise.kelvin(-273.15)


@pytest.mark.parametrize("function", [noise.ktc, noise.thermal_voltage, noise.thermal_current])
@pytest.mark.parametrize("value", [0, -1e-15, math.inf, math.nan, "26f", True])
def test_thermal_figures_refuse(function, value):
    with pytest.raises(NoiseError):
        function(value, 27)


@pytest.mark.parametrize("temp", [math.nan, math.inf, "27", None])
def test_temperature_must_be_a_number(temp):
    with pytest.raises(NoiseError):
        noise.ktc(26e-15, temp)


def test_trnoise_amplitude_gives_the_density():
    power, step = 1.66e-25, 0.5e-9
    amplitude = noise.trnoise_amplitude(power, step)
    assert 2 * amplitude ** 2 * step == pytest.approx(power, rel=1e-12, abs=0)


@pytest.mark.parametrize("power, step", [(0, 1e-9), (-1e-25, 1e-9), (1e-25, 0), (1e-25, -1e-9),
                                         (math.nan, 1e-9), (1e-25, math.inf)])
def test_trnoise_amplitude_refuses(power, step):
    with pytest.raises(NoiseError):
        noise.trnoise_amplitude(power, step)


def test_trnoise_shape_is_sinc_to_the_fourth():
    shape = noise.trnoise_shape([0.0, 0.5e9, 1e9], 1e-9)
    assert shape[0] == 1
    assert shape[1] == pytest.approx((2 / math.pi) ** 4)
    assert shape[2] == pytest.approx(0, abs=1e-30)


# ============================================================================
# Samples
# ============================================================================

def test_rms_and_spread_by_hand():
    assert noise.rms([3, -4]) == pytest.approx(math.sqrt(12.5))
    assert noise.spread([1, 3]) == pytest.approx(1)
    assert noise.spread([3, 1]) == pytest.approx(1)


@pytest.mark.parametrize("samples", [[], [1.0, math.nan], [math.inf]])
def test_rms_refuses(samples):
    with pytest.raises(NoiseError):
        noise.rms(samples)


def test_spread_needs_two_samples():
    with pytest.raises(NoiseError, match="one sample"):
        noise.spread([1.0])


# ============================================================================
# Spectra
# ============================================================================

def test_integrate_white_noise_exactly():
    frequency = numpy.logspace(3, 9, 61)
    density = numpy.full_like(frequency, 2e-9)
    assert noise.integrate(frequency, density) == pytest.approx(4e-18 * (1e9 - 1e3), rel=1e-12, abs=0)


def test_integrate_flicker_noise_exactly():
    frequency = numpy.logspace(3, 9, 13)
    density = numpy.sqrt(1e-12 / frequency)
    assert noise.integrate(frequency, density) == pytest.approx(1e-12 * math.log(1e6),
                                                                rel=1e-9, abs=0)


def test_integrate_single_pole_against_its_closed_form():
    pole = 60e6
    frequency = numpy.logspace(3, 11, 161)
    density = numpy.sqrt(1e-16 / (1 + (frequency / pole) ** 2))
    closed = 1e-16 * pole * (math.atan(1e11 / pole) - math.atan(1e3 / pole))
    assert noise.integrate(frequency, density) == pytest.approx(closed, rel=2e-3)


def test_independent_samples_of_a_single_pole():
    pole, duration = 20e6, 10e-6
    frequency = numpy.logspace(3, 12, 361)
    density = numpy.sqrt(1e-16 / (1 + (frequency / pole) ** 2))
    tau = 1 / (2 * math.pi * pole)
    assert noise.independent_samples(frequency, density, duration) == pytest.approx(
        duration / tau, rel=0.01)


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3, 1e2], [1e-9, 1e-9], "rising"),
    ([0, 1e3], [1e-9, 1e-9], "rising"),
    ([1e3, 1e3], [1e-9, 1e-9], "rising"),
    ([1e3, 1e4], [1e-9, -1e-9], "negative"),
    ([1e3, 1e4], [1e-9, math.nan], "not finite"),
    ([1e3, 1e4, 1e5], [1e-9, 1e-9], "one length"),
    ([1e3], [1e-9], "two points"),
])
def test_integrate_refuses(frequency, density, message):
    with pytest.raises(NoiseError, match=message):
        noise.integrate(frequency, density)


def test_independent_samples_refuse_silence():
    with pytest.raises(NoiseError, match="no noise"):
        noise.independent_samples([1e3, 1e4], [0.0, 0.0], 1e-6)


# ============================================================================
# trnoise against .noise
# ============================================================================

def test_tolerance_from_samples():
    assert noise.tolerance(800) == pytest.approx(4 / 40)
    assert noise.tolerance(800, sigmas=2) == pytest.approx(2 / 40)


@pytest.mark.parametrize("samples, sigmas", [(0, 4), (-5, 4), (math.nan, 4), (100, 0)])
def test_tolerance_refuses(samples, sigmas):
    with pytest.raises(NoiseError):
        noise.tolerance(samples, sigmas)


@pytest.mark.parametrize("sign", [1, -1])
def test_agree_at_the_edge_of_the_tolerance(sign):
    # 800 samples and 4 standard errors allow 10 %
    assert noise.agree(1 + sign * 0.0999, 1.0, 800)
    assert not noise.agree(1 + sign * 0.1001, 1.0, 800)


def test_agree_in_both_orders():
    assert noise.agree(0.95, 1.0, 800) and noise.agree(1.0, 0.95, 800)
    assert not noise.agree(0.85, 1.0, 800) and not noise.agree(1.0, 0.85, 800)


@pytest.mark.parametrize("transient, analysis", [(0, 1e-3), (1e-3, 0), (math.nan, 1e-3),
                                                 (1e-3, -1e-3)])
def test_agree_refuses(transient, analysis):
    with pytest.raises(NoiseError):
        noise.agree(transient, analysis, 800)


# ============================================================================
# wrdata files
# ============================================================================

def test_read_spectrum():
    frequency, spectra = noise.read_spectrum(SPECTRUM)
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    assert set(spectra) == {"inoise_spectrum", "onoise_r1", "onoise_r1_1overf",
                            "onoise_r1_thermal", "onoise_spectrum"}
    assert spectra["onoise_spectrum"][0] == pytest.approx(2.8788802106e-09)


def garbled(tmp_path, change):
    lines = SPECTRUM.read_text().splitlines()
    path = tmp_path / "spectrum.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: [lines[0]] + [lines[1].replace("1.0000000000e+03", "1.0e+0x", 1)]
     + lines[2:], "garbled"),
    (lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:], "holds 6 values"),
    (lambda lines: [lines[0].replace("frequency", "time", 1)] + lines[1:], "scale"),
    (lambda lines: [lines[0].replace("onoise_r1_thermal", "onoise_r1")] + lines[1:], "twice"),
    (lambda lines: lines[:1] + [line.replace("2.8788802106e-09", "nan") for line in lines[1:]],
     "not finite"),
])
def test_read_spectrum_refuses(tmp_path, change, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_spectrum(garbled(tmp_path, change))


def test_read_spectrum_refuses_a_falling_frequency(tmp_path):
    path = garbled(tmp_path, lambda lines: [lines[0], lines[2], lines[1], *lines[3:]])
    with pytest.raises(NoiseError, match="rising"):
        noise.read_spectrum(path)


def test_read_spectrum_refuses_a_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no table"):
        noise.read_spectrum(tmp_path / "absent.txt")


# ============================================================================
# Netlist edits
# ============================================================================

def test_devices_skip_other_models():
    found = noise.devices(TOY, "toy", NFET)
    assert [device.name for device in found] == ["xsf", "xs1", "xs2"]
    assert found[1] == noise.Device("xs1", "x", "s1", "n1", "vss", NFET)


def test_switch_by_its_gate():
    assert noise.switch(TOY, "toy", NFET, "S2").name == "xs2"
    with pytest.raises(NoiseError, match="0 devices"):
        noise.switch(TOY, "toy", NFET, "S3")
    with pytest.raises(NoiseError, match="2 devices"):
        noise.switch(TOY.replace("XS2   n1   S2", "XS2   n1   S1"), "toy", NFET, "S1")


def test_replace_puts_a_resistor_across_the_channel():
    text = noise.replace(TOY, "toy", {"XS1": 1.07e5, "xs2": 8.5e4})
    assert "RXS1 x n1 107000" in text
    assert "RXS2 n1 n2 85000" in text
    assert not re.search(r"(?m)^XS[12] ", text) and re.search(r"(?m)^XSF ", text)


@pytest.mark.parametrize("resistances, message", [
    ({"XS3": 1e5}, "no device XS3"),
    ({"XS1": 0}, "positive"),
    ({"XS1": -1e5}, "positive"),
])
def test_replace_refuses(resistances, message):
    with pytest.raises(NoiseError, match=message):
        noise.replace(TOY, "toy", resistances)


def test_replace_refuses_a_continued_device():
    text = TOY.replace("w=0.42 l=2.75\nXS2", "w=0.42\n+ l=2.75\nXS2", 1)
    with pytest.raises(NoiseError, match="continues"):
        noise.replace(text, "toy", {"XS1": 1e5})


def test_insert_goes_before_ends():
    text = noise.insert(TOY, "toy", ["R9 x VSS 1k"])
    assert text.index("R9 x VSS 1k") < text.index(".ends toy")
    assert text.index("C2    n2") < text.index("R9 x VSS 1k")


@pytest.mark.parametrize("text, message", [
    (TOY.replace(".ends toy", ""), "no .ends"),
    (TOY.replace("toy", "other"), "0 subcircuits"),
    (TOY + TOY, "2 subcircuits"),
])
def test_netlist_edits_refuse(text, message):
    with pytest.raises(NoiseError, match=message):
        noise.insert(text, "toy", ["R9 x VSS 1k"])


def test_insert_needs_lines():
    with pytest.raises(NoiseError, match="no lines"):
        noise.insert(TOY, "toy", [])


# ============================================================================
# Simulations of a resistor onto a plain capacitor
# ============================================================================
# 100 kohm onto 26.5 fF has its pole at 60 MHz, so 1 kHz to 100 GHz holds
# all but 0.03 % of kT/C.

RESISTANCE  = 100e3
CAPACITANCE = 26.5e-15
STEP        = 0.2e-9

RC_NOISE = f"""\
rc noise
V1   in   0    dc 0 ac 1
R1   in   out  {RESISTANCE:g}
C1   out  0    {CAPACITANCE:g}
.control
noise v(out) v1 dec 20 1k 100g 1
print onoise_total
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum
.endc
.end
"""


def test_noise_of_a_resistor_onto_a_capacitor_is_ktc(tmp_path):
    found = spice.run(RC_NOISE, ["onoise_total"], folder=tmp_path)
    expected = noise.ktc(CAPACITANCE, 27)
    assert found["onoise_total"] == pytest.approx(expected, rel=0.05)

    frequency, spectra = noise.read_spectrum(tmp_path / "spectrum.txt")
    integrated = math.sqrt(noise.integrate(frequency, spectra["onoise_spectrum"]))
    assert integrated == pytest.approx(found["onoise_total"], rel=0.005)


def trnoise_deck(runs):
    amplitude = noise.trnoise_amplitude(noise.thermal_current(RESISTANCE, 27), STEP)
    lines = ["rc trnoise", f"I1 0 out trnoise({amplitude:.6g} {STEP:g} 0 0)",
             f"R1 out 0 {RESISTANCE:g}", f"C1 out 0 {CAPACITANCE:g}", ".control",
             "save v(out)"]
    for number in range(runs):
        if number:
            lines.append("reset")
        lines += [f"tran {STEP:g} 4.1u 0.1u {STEP:g}", "linearize v(out)",
                  "let centred = v(out) - mean(v(out))",
                  f"let rms_{number} = sqrt(mean(centred * centred))", f"print rms_{number}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_trnoise_onto_a_capacitor_agrees_with_ktc(tmp_path):
    # a 4 us record of a 2.65 ns pole holds about 1500 independent samples
    found = spice.run(trnoise_deck(1), ["rms_0"], folder=tmp_path, launcher=noise.FIXED_PID)
    frequency = numpy.logspace(3, 11, 161)
    pole = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
    density = numpy.sqrt(4 * KT * RESISTANCE / (1 + (frequency / pole) ** 2)
                         * noise.trnoise_shape(frequency, STEP))
    expected = math.sqrt(noise.integrate(frequency, density))
    samples = noise.independent_samples(frequency, density, 4e-6)
    assert samples > 1000
    assert noise.agree(found["rms_0"], expected, samples)


def test_trnoise_repeats_under_a_fixed_pid_and_not_across_resets(tmp_path):
    names = ["rms_0", "rms_1"]
    first = spice.run(trnoise_deck(2), names, folder=tmp_path / "first",
                      launcher=noise.FIXED_PID)
    second = spice.run(trnoise_deck(2), names, folder=tmp_path / "second",
                       launcher=noise.FIXED_PID)
    assert first == second
    assert first["rms_0"] != first["rms_1"]


def test_trnoise_moves_with_the_process_id(tmp_path):
    first = spice.run(trnoise_deck(1), ["rms_0"], folder=tmp_path / "first")
    second = spice.run(trnoise_deck(1), ["rms_0"], folder=tmp_path / "second")
    assert first != second


def test_run_refuses_a_missing_launcher(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit-launcher not found"):
        spice.run(RC_NOISE, folder=tmp_path, launcher=["nokit-launcher"])


def test_run_without_a_seed_writes_none(tmp_path):
    spice.run(RC_NOISE, ["onoise_total"], folder=tmp_path, seed=None)
    assert "seed" not in (tmp_path / "run.sp").read_text()


# ============================================================================
# ktc bench on the extracted pixel
# ============================================================================

def test_ktc_bench_prints_its_figure():
    executable = shutil.which("signoff")
    if executable is None:
        pytest.fail("signoff is not on PATH")
    build.build("pixel8t", ROOT / "build" / "gds")
    done = subprocess.run([executable, "sim", "signoff/pixel.toml", "ktc", "--corner", "tt",
                           "--out", "build/study/ktc"], cwd=ROOT, capture_output=True,
                          text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    log = (ROOT / "build" / "study" / "ktc" / "spec" / "ktc" / "tt" / "command.log").read_text()
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    for name in ("noise_mv", "noise_n2_mv", "trnoise_n2_mv", "noise_n1_mv", "trnoise_n1_mv"):
        assert name in found, f"{name} not printed:\n{log[-2000:]}"
        assert math.isfinite(float(found[name]))
    assert 0.1 < float(found["noise_mv"]) < 2.0

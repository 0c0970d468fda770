"""Noise estimate"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from balfilt import ideal, noise

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.e]+)$")
RATE = ideal.SAMPLE_RATE
BOLTZMANN = 1.380649e-23


def unity(frequency):
    return np.ones_like(np.asarray(frequency, dtype=float))


def spectra_text(frequency, vectors, scale_pair=True):
    """Text as `wrdata FILE all` writes the noise1 plot with wr_vecnames set."""
    pairs = ([("frequency", frequency)] if scale_pair else []) + list(vectors)
    header = " ".join(f"frequency {name}" for name, _ in pairs)
    lines = [header]
    for row in range(len(frequency)):
        lines.append(" ".join(f"{frequency[row]:.8e} {values[row]:.8e}" for _, values in pairs))
    return "\n".join(lines) + "\n"


def flat_spectra(density=20e-9, low=1e3, high=1e9, points=121):
    """A flat output density with two named contributions that add up to it."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    total = np.full(points, density)
    share = density / math.sqrt(2)
    return frequency, [
        ("inoise_spectrum", total * 3),
        ("onoise_n.xu.xm1.nsg13_hv_nmos", np.full(points, share)),
        ("onoise_n.xbias.xrv1.nr1_body thermal noise", np.full(points, share)),
        ("onoise_spectrum", total),
    ]


def run(arguments, capsys):
    status = noise.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# charge model

@pytest.mark.parametrize("frequency", [0.0, 1e6, 2e6, 4e6])
def test_signal_path_is_ideal(frequency):
    _, hold = noise.transfers(frequency)
    assert abs(hold - ideal.response(frequency)) < 1e-6


@pytest.mark.parametrize("frequency", [0.3e6, 2e6, 5e6])
def test_charge_at_last_integrator(frequency):
    # q at X22 gives -(1 - z^-1) / (B * denominator of section 2)
    delay = np.exp(-2j * np.pi * frequency / RATE)
    section = noise.SECTIONS[1]
    denominator = np.polyval(ideal.DENOMINATORS[1][::-1], delay)
    expected = -(1 - delay) / (section.b * denominator)
    charge, _ = noise.transfers(frequency)
    assert charge[3] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency", [0.3e6, 2e6, 5e6])
def test_charge_at_first_section(frequency):
    # q at X12 passes section 1's -(1 - z^-1) / (B * D1) and then section 2 of H(z)
    delay = np.exp(-2j * np.pi * frequency / RATE)
    section = noise.SECTIONS[0]
    denominator = np.polyval(ideal.DENOMINATORS[0][::-1], delay)
    numerator, second = ideal.sections()[1]
    later = np.polyval(numerator[::-1], delay) / np.polyval(second[::-1], delay)
    expected = -(1 - delay) / (section.b * denominator) * later
    charge, _ = noise.transfers(frequency)
    assert charge[1] == pytest.approx(expected, rel=1e-9)


# kT/C and the band

def test_ktc_of_one_picofarad_over_half_the_rate():
    # kT/C of 1 pF at 300 K is 64.3 uV rms, all of it between 0 and fs/2
    sources = [source for source in noise.ktc_sources(300.0, 1e-12) if source[0] == "hold"]
    gains = {"hold": noise.band_gain(unity, RATE / 2)}
    rms = math.sqrt(noise.output_variance(sources, gains))
    assert rms == pytest.approx(64.34e-6, rel=2e-3)


def test_ktc_of_one_picofarad_in_two_megahertz():
    # White noise keeps 2 MHz / 7.15 MHz of its variance below 2 MHz, 34.0 uV. The band above
    # 2 MHz would give 54.6 uV, and twice the variance 48.1 uV.
    sources = [source for source in noise.ktc_sources(300.0, 1e-12) if source[0] == "hold"]
    gains = {"hold": noise.band_gain(unity, 2e6)}
    rms = math.sqrt(noise.output_variance(sources, gains))
    assert rms == pytest.approx(34.03e-6, rel=2e-3)


def test_switched_capacitors_open_twice():
    sources = {name: (node, variance) for name, node, variance in noise.ktc_sources(300.0)}
    energy = BOLTZMANN * 300.0
    assert sources["G1"] == ("X11", pytest.approx(2 * energy * 0.42292e-12, rel=1e-12))
    assert sources["C2"] == ("X21", pytest.approx(2 * energy * 0.55902e-12, rel=1e-12))
    assert sources["A1"] == ("X12", pytest.approx(2 * energy * 1e-12, rel=1e-12))
    assert sources["hold"] == ("hold", pytest.approx(energy / 3e-12, rel=1e-12))
    assert len(sources) == 7


def test_hold_ktc_through_the_filter():
    # kT/Ch through the ideal H(z), integrated here by quad
    integral, _ = quad(lambda f: abs(ideal.response(f)) ** 2, 0.0, 2e6, limit=200)
    expected = BOLTZMANN * 300.0 / 3e-12 * 2.0 / RATE * integral
    gains = noise.node_gains()
    hold = [source for source in noise.ktc_sources(300.0) if source[0] == "hold"]
    assert noise.output_variance(hold, gains) == pytest.approx(expected, rel=1e-5)


def test_opamp_charge_is_sampled_twice():
    sources = noise.opamp_sources(1e-8)
    assert [node for _, node, _ in sources] == list(noise.NODES)
    for _, _, variance in sources:
        assert variance == pytest.approx(2 * 1e-8 * 1e-24, rel=1e-12)


def test_band_outside_half_the_rate_fails():
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.band_gain(unity, RATE)


# reading the .noise output

def test_flat_density_integrates():
    frequency, vectors = flat_spectra()
    parsed_frequency, parsed = noise.parse_spectra(spectra_text(frequency, vectors))
    assert [name for name, _ in parsed] == [name for name, _ in vectors]
    assert np.allclose(parsed_frequency, frequency)
    variance = noise.integrated_output(parsed_frequency, parsed)
    assert variance == pytest.approx((20e-9) ** 2 * (1e9 - 1e3), rel=1e-3)


def test_header_without_scale_pair():
    frequency, vectors = flat_spectra()
    _, parsed = noise.parse_spectra(spectra_text(frequency, vectors, scale_pair=False))
    assert len(parsed) == 4


@pytest.mark.parametrize("position", [0, -1])
def test_negative_contribution_fails(position):
    frequency, vectors = flat_spectra()
    name, values = vectors[1:3][position]
    values = values.copy()
    values[40] = -values[40]
    changed = [(n, values if n == name else v) for n, v in vectors]
    with pytest.raises(noise.NoiseError, match=re.escape(name)):
        noise.integrated_output(frequency, changed)


def test_missing_total_fails():
    frequency, vectors = flat_spectra()
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.integrated_output(frequency, vectors[:-1])


def test_end_to_end(tmp_path):
    frequency, vectors = flat_spectra()
    (tmp_path / "noise_spectra.txt").write_text(spectra_text(frequency, vectors))
    command = [sys.executable, "-m", "balfilt.noise", "noise_spectra.txt"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run(
        command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr

    # one line of text, then the figures
    lines = result.stdout.splitlines()
    assert "estimate" in lines[0] and "=" not in lines[0]
    values = {}
    for line in lines[1:]:
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    assert list(values) == ["ktc_uvrms", "opamp_uvrms", "out_uvrms"]

    # each part from the model's own functions
    gains = noise.node_gains()
    temperature = 300.15
    ktc = noise.output_variance(noise.ktc_sources(temperature), gains)
    opamp = noise.output_variance(noise.opamp_sources((20e-9) ** 2 * (1e9 - 1e3)), gains)
    assert values["ktc_uvrms"] == pytest.approx(math.sqrt(ktc) * 1e6, rel=1e-3)
    assert values["opamp_uvrms"] == pytest.approx(math.sqrt(opamp) * 1e6, rel=2e-3)
    assert values["out_uvrms"] == pytest.approx(math.hypot(values["ktc_uvrms"],
                                                           values["opamp_uvrms"]), rel=1e-4)


def test_temperature_follows_the_corner(tmp_path, capsys, monkeypatch):
    frequency, vectors = flat_spectra()
    path = tmp_path / "noise_spectra.txt"
    path.write_text(spectra_text(frequency, vectors))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    status, hot, _ = run([path], capsys)
    assert status == 0
    status, cold, _ = run([path, "--temp", "-20"], capsys)
    assert status == 0
    hot_ktc = float(hot.splitlines()[1].split("=")[1])
    cold_ktc = float(cold.splitlines()[1].split("=")[1])
    assert hot_ktc / cold_ktc == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-4)


def test_no_temperature_fails(tmp_path, capsys, monkeypatch):
    frequency, vectors = flat_spectra()
    path = tmp_path / "noise_spectra.txt"
    path.write_text(spectra_text(frequency, vectors))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    status, out, err = run([path], capsys)
    assert status == 1 and out == ""
    assert "temperature" in err


@pytest.mark.parametrize("case", ["missing", "empty", "text", "short_row", "header_only", "nan"])
def test_bad_input_fails(tmp_path, capsys, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    frequency, vectors = flat_spectra()
    good = spectra_text(frequency, vectors).splitlines()
    path = tmp_path / "noise_spectra.txt"
    if case == "empty":
        path.write_text("")
    elif case == "text":
        path.write_text("\n".join(good[:5] + ["Error: no such vector"] + good[5:]) + "\n")
    elif case == "short_row":
        path.write_text("\n".join(good[:-1] + [good[-1][:40]]) + "\n")
    elif case == "header_only":
        path.write_text(good[0] + "\n")
    elif case == "nan":
        row = good[3].split()
        row[-1] = "nan"
        path.write_text("\n".join(good[:3] + [" ".join(row)] + good[4:]) + "\n")
    status, out, err = run([path], capsys)
    assert status == 1
    assert out == ""
    assert "noise: error:" in err


def test_one_over_f_density_integrates():
    # K/f from 1 kHz to 1 GHz holds K ln(1e6), which trapezoids overstate
    frequency = np.logspace(3, 9, 61)
    variance = noise.power_law_integral(frequency, 1e-12 / frequency)
    assert variance == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)

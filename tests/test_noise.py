"""Noise estimate"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balfilt import noise

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.e]+)$")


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


def test_end_to_end(tmp_path):
    frequency, vectors = flat_spectra()
    (tmp_path / "noise_spectra.txt").write_text(spectra_text(frequency, vectors))
    command = [sys.executable, "-m", "balfilt.noise", "noise_spectra.txt"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr

    # 20 nV/rtHz flat from 1 kHz to 1 GHz
    match = FIGURE.match(result.stdout.strip())
    assert match and match.group(1) == "closed_loop_uvrms"
    assert float(match.group(2)) == pytest.approx(20e-9 * math.sqrt(1e9 - 1e3) * 1e6, rel=1e-4)


def run(arguments, capsys):
    status = noise.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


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


@pytest.mark.parametrize("case", ["missing", "empty", "text", "short_row", "header_only", "nan"])
def test_bad_input_fails(tmp_path, capsys, case):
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

"""Measurement command line"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balfilt import ideal
from balfilt.measure import main, quantity

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.e]+)$")


def figures(text):
    lines = text.splitlines()
    assert lines, "no figures printed"
    parsed = {}
    for line in lines:
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def seconds(window):
    return [f"{value:.9e}" for value in window]


def step_arguments(synthetic, step=0.1):
    return [f"--step={step}", "--before", *seconds(synthetic.BEFORE),
            "--after", *seconds(synthetic.AFTER)]


def write(tmp_path, synthetic, outputs, name="vout.txt"):
    time, vout, p2, mclk = synthetic.clock_waveform(outputs)
    return synthetic.write_waveform(tmp_path / name, time, vout, p2, mclk, header=True)


def run(arguments, capsys):
    status = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_tone_end_to_end(tmp_path, synthetic):
    inputs = synthetic.step_and_tone(4e6, 0.3)
    write(tmp_path, synthetic, synthetic.filter_output(inputs))
    command = [
        sys.executable, "-m", "balfilt.measure", "tone", "vout.txt",
        *step_arguments(synthetic), "--freq", "4meg", "--amplitude", "300m",
        "--window", *seconds(synthetic.WINDOW),
    ]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stderr
    assert "samples at the MCLK edges" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stderr.splitlines())

    values = figures(result.stdout)
    assert list(values) == [
        "gain_db", "dc_gain_db", "atten_db", "ideal_db", "gain_error_db", "freq_mhz", "samples",
    ]
    expected_db = float(ideal.magnitude_db(4e6))
    assert values["gain_db"] == pytest.approx(expected_db, abs=1e-5)
    assert values["dc_gain_db"] == pytest.approx(ideal.dc_gain_db(), abs=1e-6)
    assert values["atten_db"] == pytest.approx(ideal.dc_gain_db() - expected_db, abs=1e-5)
    assert values["ideal_db"] == pytest.approx(expected_db, abs=1e-5)
    assert values["gain_error_db"] < 1e-5
    assert values["freq_mhz"] == 4
    assert values["samples"] == 100


@pytest.mark.parametrize("scale, error_db", [(1.0, 0.0), (0.5, 20 * math.log10(2))])
def test_tone_gain_error_catches_factor_of_two(tmp_path, synthetic, capsys, scale, error_db):
    inputs = synthetic.step_and_tone(1e6, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    status, out, err = run(
        ["tone", path, *step_arguments(synthetic), "--freq", "1meg",
         "--amplitude", 0.2 * scale, "--window", *seconds(synthetic.WINDOW)],
        capsys,
    )
    assert status == 0, err
    values = figures(out)
    assert values["gain_error_db"] == pytest.approx(error_db, abs=1e-5)
    expected = float(ideal.magnitude_db(1e6)) + error_db
    assert values["gain_db"] == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("dc_db, shape_db, error_db", [
    (0.3, 0.0, 0.3),
    (-0.3, 0.0, 0.3),
    (0.3, -0.3, 0.0),
    (0.45, 0.45, 0.9),
])
def test_tone_gain_error_counts_the_dc_gain(tmp_path, synthetic, capsys, dc_db, shape_db, error_db):
    # Scale the whole output for the DC gain, and declare a different input amplitude for the
    # shape, so that the tone gain is ideal + dc_db + shape_db.
    inputs = synthetic.step_and_tone(1e6, 0.2)
    outputs = synthetic.VCM + 10 ** (dc_db / 20) * (synthetic.filter_output(inputs) - synthetic.VCM)
    path = write(tmp_path, synthetic, outputs)
    status, out, err = run(
        ["tone", path, *step_arguments(synthetic), "--freq", "1meg",
         "--amplitude", 0.2 * 10 ** (-shape_db / 20), "--window", *seconds(synthetic.WINDOW)],
        capsys,
    )
    assert status == 0, err
    values = figures(out)
    print(f"DC gain {dc_db:+g} dB, shape {shape_db:+g} dB: gain_error_db {values['gain_error_db']:.6f}")
    assert values["dc_gain_db"] == pytest.approx(ideal.dc_gain_db() + dc_db, abs=1e-5)
    assert values["gain_db"] == pytest.approx(float(ideal.magnitude_db(1e6)) + dc_db + shape_db, abs=1e-5)
    assert values["gain_error_db"] == pytest.approx(error_db, abs=1e-5)


@pytest.mark.parametrize("step", [0.1, -0.1])
@pytest.mark.parametrize("swap_windows", [False, True])
def test_dc_gain_in_both_directions(tmp_path, synthetic, capsys, step, swap_windows):
    inputs = synthetic.step_and_tone(1e6, 0.2, step=step)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    first, second = synthetic.BEFORE, synthetic.AFTER
    if swap_windows:
        first, second, step = second, first, -step
    status, out, err = run(
        ["dc", path, f"--step={step}", "--before", *seconds(first),
         "--after", *seconds(second)],
        capsys,
    )
    assert status == 0, err
    values = figures(out)
    assert values["dc_gain"] == pytest.approx(ideal.dc_gain(), abs=1e-6)
    assert values["dc_gain_db"] == pytest.approx(ideal.dc_gain_db(), abs=1e-5)


def test_inverted_dc_step_fails_unless_allowed(tmp_path, synthetic, capsys):
    inputs = synthetic.step_and_tone(1e6, 0.2)
    outputs = 2 * synthetic.VCM - synthetic.filter_output(inputs)
    path = write(tmp_path, synthetic, outputs)

    status, out, err = run(["dc", path, *step_arguments(synthetic)], capsys)
    assert status == 1
    assert out == ""
    assert "inverting" in err

    status, out, err = run(["dc", path, *step_arguments(synthetic), "--allow-inverting"], capsys)
    assert status == 0, err
    values = figures(out)
    assert values["dc_gain"] == pytest.approx(-ideal.dc_gain(), abs=1e-6)
    assert values["dc_gain_db"] == pytest.approx(ideal.dc_gain_db(), abs=1e-5)


@pytest.mark.parametrize("level", ["1.65", "0.5vdd"])
def test_output_offset(tmp_path, synthetic, capsys, monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    inputs = synthetic.step_and_tone(1e6, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs) + 2.5e-3)
    status, out, err = run(["dc", path, *step_arguments(synthetic), "--input-level", level],
                           capsys)
    assert status == 0, err
    assert figures(out)["offset_mv"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("level, message", [("0.5vdd", "SIGNOFF_VDD"), ("half", "not a number")])
def test_offset_level_that_cannot_be_read_fails(tmp_path, synthetic, capsys, monkeypatch,
                                                level, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    inputs = synthetic.step_and_tone(1e6, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    status, out, err = run(["dc", path, *step_arguments(synthetic), "--input-level", level],
                           capsys)
    assert status == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize(
    "second, third", [(3e-3, 1e-3), (1e-3, 3e-3)], ids=["second_larger", "third_larger"]
)
def test_thd_of_a_known_tone(tmp_path, synthetic, capsys, second, third):
    frequency = 500e3
    angle = 2 * np.pi * frequency * synthetic.sample_instants(350)
    outputs = synthetic.VCM + 0.3 * np.cos(angle + 0.4)
    outputs += second * np.cos(2 * angle + 1.0) + third * np.cos(3 * angle - 0.6)
    path = write(tmp_path, synthetic, outputs)

    status, out, err = run(
        ["thd", path, "--freq", "500k", "--window", *seconds(synthetic.WINDOW)], capsys
    )
    assert status == 0, err
    values = figures(out)
    assert list(values) == ["thd_dbc", "fund_mv", "samples"]
    expected = 10 * math.log10((second**2 + third**2) / 0.3**2)
    assert values["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert values["fund_mv"] == pytest.approx(300, rel=1e-6)
    assert values["samples"] == 100


@pytest.mark.parametrize("ripple", [0.01, 0.02])
def test_psrr_of_a_known_ripple(tmp_path, synthetic, capsys, ripple):
    # 1 mV of output ripple against 10 or 20 mV on the supply
    frequency = 14.3e6 / 14
    angle = 2 * np.pi * frequency * synthetic.sample_instants(350)
    outputs = 1e-3 * np.cos(angle - 0.7) + 2e-4 * np.cos(2 * angle)
    path = write(tmp_path, synthetic, outputs)

    status, out, err = run(
        ["psrr", path, "--freq", frequency, "--ripple", ripple,
         "--window", *seconds(synthetic.WINDOW)],
        capsys,
    )
    assert status == 0, err
    values = figures(out)
    assert list(values) == ["psrr_db", "ripple_mv", "samples"]
    assert values["psrr_db"] == pytest.approx(20 * math.log10(ripple / 1e-3), abs=1e-6)
    assert values["ripple_mv"] == pytest.approx(1.0, rel=1e-6)


def test_psrr_without_ripple_fails(tmp_path, synthetic, capsys):
    angle = 2 * np.pi * 1e6 * synthetic.sample_instants(350)
    path = write(tmp_path, synthetic, 1e-3 * np.cos(angle))
    status, out, err = run(
        ["psrr", path, "--freq", "1meg", "--ripple", "0", "--window", *seconds(synthetic.WINDOW)],
        capsys,
    )
    assert status == 1
    assert out == ""
    assert "ripple must be positive" in err


@pytest.mark.parametrize("late, early", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_recovery_from_the_last_sample_outside(tmp_path, synthetic, capsys, late, early):
    # outside the tolerance at periods 10 and 40, in either order of size
    outputs = np.full(350, synthetic.VCM)
    outputs[0] += 0.4
    outputs[10] += early
    outputs[40] -= late
    outputs[41] += 0.5e-3
    path = write(tmp_path, synthetic, outputs)
    status, out, err = run(
        ["recovery", path, "--settled", *seconds(synthetic.WINDOW)], capsys
    )
    assert status == 0, err
    values = figures(out)
    assert values["recovery_us"] == pytest.approx(synthetic.sample_instants(42)[-1] * 1e6, abs=1e-6)
    assert values["start_error_mv"] == pytest.approx(400, abs=1e-6)


def test_record_that_never_recovers_fails(tmp_path, synthetic, capsys):
    # a slow drift, 2.9 mV between the last sample and the settled mean
    outputs = synthetic.VCM + 0.02 * (1 - np.arange(350) / 350)
    path = write(tmp_path, synthetic, outputs)
    status, out, err = run(
        ["recovery", path, "--settled", *seconds(synthetic.WINDOW)], capsys
    )
    assert status == 1
    assert out == ""
    assert "still" in err


def test_missing_file_fails(tmp_path, synthetic, capsys):
    status, out, err = run(
        ["thd", tmp_path / "absent.txt", "--freq", "500k", "--window", *seconds(synthetic.WINDOW)],
        capsys,
    )
    assert status == 1
    assert out == ""
    assert "cannot read" in err


def test_garbled_line_fails(tmp_path, synthetic, capsys):
    inputs = synthetic.step_and_tone(1e6, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    lines = path.read_text().splitlines()
    lines[500] = "doAnalyses: TRAN:  Timestep too small"
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(["dc", path, *step_arguments(synthetic)], capsys)
    assert status == 1
    assert out == ""
    assert ":501:" in err


@pytest.mark.parametrize("kept_periods", [252, 270])
def test_truncated_waveform_fails(tmp_path, synthetic, capsys, kept_periods):
    inputs = synthetic.step_and_tone(500e3, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))

    # keep the header and whole periods, then cut the next line in half
    lines = path.read_text().splitlines()
    points = synthetic.points_per_period()
    kept = lines[: 1 + points * kept_periods]
    path.write_text("\n".join(kept) + "\n")
    status, out, err = run(
        ["thd", path, "--freq", "500k", "--window", *seconds(synthetic.WINDOW)], capsys
    )
    assert status == 1
    assert out == ""
    assert "needed" in err

    cut = lines[1 + points * kept_periods]
    path.write_text("\n".join(kept + [cut[: len(cut) // 2]]) + "\n")
    status, out, err = run(
        ["thd", path, "--freq", "500k", "--window", *seconds(synthetic.WINDOW)], capsys
    )
    assert status == 1
    assert out == ""
    assert f":{len(kept) + 1}:" in err


def test_wrong_sample_rate_fails(tmp_path, synthetic, capsys):
    inputs = synthetic.step_and_tone(1e6, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    status, out, err = run(
        ["tone", path, *step_arguments(synthetic), "--freq", "1meg", "--amplitude", "0.2",
         "--window", *seconds(synthetic.WINDOW), "--sample-rate", "10meg"],
        capsys,
    )
    assert status == 1
    assert out == ""
    assert "MHz of the ideal response" in err


def test_reversed_window_fails(tmp_path, synthetic, capsys):
    inputs = synthetic.step_and_tone(500e3, 0.2)
    path = write(tmp_path, synthetic, synthetic.filter_output(inputs))
    start, end = synthetic.WINDOW
    status, out, err = run(
        ["thd", path, "--freq", "500k", "--window", *seconds((end, start))], capsys
    )
    assert status == 1
    assert out == ""
    assert "window" in err


@pytest.mark.parametrize(
    "text, value",
    [("4meg", 4e6), ("4MEG", 4e6), ("2u", 2e-6), ("0.1n", 1e-10), ("4m", 4e-3),
     ("-100m", -0.1), ("1.5e-6", 1.5e-6), ("500k", 5e5), (".3", 0.3)],
)
def test_quantities(text, value):
    assert quantity(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4MHz", "2us", "", "1e", "--3", "nan", "inf"])
def test_bad_quantities(text):
    with pytest.raises(argparse.ArgumentTypeError):
        quantity(text)

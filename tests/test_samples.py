"""Samples at the end of P2"""

import numpy as np
import pytest

from balfilt.samples import (
    WaveformError,
    falling_edges,
    parse_waveform,
    pick_samples,
    read_waveform,
)


@pytest.fixture
def filtered(synthetic):
    outputs = synthetic.VCM + 0.2 * np.sin(np.arange(40) * 0.9)
    return outputs, synthetic.clock_waveform(outputs)


@pytest.mark.parametrize(
    "layout, header",
    [("wrdata", False), ("wrdata", True), ("plain", False), ("plain", True)],
)
def test_layouts_read_alike(tmp_path, synthetic, filtered, layout, header):
    _, (time, vout, p2) = filtered
    path = synthetic.write_waveform(tmp_path / "vout.txt", time, vout, p2, layout, header)
    waveform = read_waveform(path)
    assert np.allclose(waveform.time, time, rtol=1e-8, atol=0)
    assert np.allclose(waveform.vout, vout, rtol=1e-8, atol=0)
    assert np.allclose(waveform.p2, p2, rtol=1e-8, atol=0)


def test_samples_are_the_held_outputs(synthetic, filtered):
    outputs, (time, vout, p2) = filtered
    instants, values = pick_samples(time, vout, p2, minimum=40)
    assert np.allclose(instants, synthetic.sample_instants(40), rtol=0, atol=1e-15)
    assert np.allclose(values, outputs, rtol=0, atol=1e-12)


def test_rising_edge_would_give_other_values(synthetic, filtered):
    outputs, (time, vout, p2) = filtered

    # the falling edges of the inverted clock are the rising edges of P2
    _, wrong = pick_samples(time, vout, synthetic.VDD - p2, minimum=40)
    assert abs(np.mean(wrong) - np.mean(outputs)) > 0.1
    assert np.std(wrong) < 0.75 * np.std(outputs)


def test_edge_at_half_of_its_own_swing():
    # P2 from 0.3 V to 2.7 V, falling from 10 ns to 12 ns
    time = np.array([0.0, 5e-9, 6e-9, 10e-9, 12e-9, 20e-9])
    p2 = np.array([0.3, 0.3, 2.7, 2.7, 0.3, 0.3])
    assert falling_edges(time, p2) == pytest.approx([11e-9], abs=1e-18)

    # VOUT rising 1 V/ns about the edge, taken 0.1 ns early
    vout = np.array([0.0, 0.0, 0.0, 1.0, 3.0, 3.0])
    _, values = pick_samples(time, vout, p2)
    assert values == pytest.approx([1.9], abs=1e-12)
    _, values = pick_samples(time, vout, p2, guard=0.5e-9)
    assert values == pytest.approx([1.5], abs=1e-12)


@pytest.mark.parametrize("starts_high", [False, True])
def test_record_starting_in_either_state(starts_high):
    time = np.arange(100) * 1e-9
    p2 = np.where(np.arange(100) % 20 < 10, 3.3, 0.0)
    if not starts_high:
        p2 = 3.3 - p2
    edges = falling_edges(time, p2)
    if starts_high:
        expected = [9.5e-9, 29.5e-9, 49.5e-9, 69.5e-9, 89.5e-9]
    else:
        expected = [19.5e-9, 39.5e-9, 59.5e-9, 79.5e-9]
    assert edges == pytest.approx(expected, abs=1e-18)


def test_ringing_at_the_threshold_gives_one_edge():
    time = np.arange(12) * 1e-9
    p2 = np.array([0.0, 3.3, 3.3, 3.3, 1.5, 1.8, 1.5, 0.0, 0.0, 3.3, 0.5, 0.0])
    edges = falling_edges(time, p2)
    expected = [3e-9 + 1.65 / 1.8 * 1e-9, 9e-9 + 1.65 / 2.8 * 1e-9]
    assert edges == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("high", [0.0, 0.5])
def test_clock_without_swing_fails(high):
    time = np.arange(10) * 1e-9
    p2 = np.where(np.arange(10) % 2, high, 0.0)
    with pytest.raises(WaveformError, match="swings"):
        falling_edges(time, p2)


def test_fewer_edges_than_asked_fail(filtered):
    _, (time, vout, p2) = filtered
    with pytest.raises(WaveformError, match="41 needed"):
        pick_samples(time, vout, p2, minimum=41)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", " time v(vout) time v(xdut.p2)\n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "vout.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_waveform(path)


def good_text(synthetic, filtered):
    _, (time, vout, p2) = filtered
    return synthetic.format_waveform(time, vout, p2)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda lines: lines[:5] + ["Warning: timestep too small"] + lines[5:], "numbers"),
        (lambda lines: lines[:5] + [""] + lines[5:], "numbers"),
        (lambda lines: lines[:5] + [lines[5] + " nan"] + lines[6:], "numbers"),
        (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "numbers"),
        (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:2])], "columns"),
        (lambda lines: lines[:-1] + [lines[-1][: lines[-1].rindex("e") + 1]], "numbers"),
        (lambda lines: lines[:5] + [lines[7], lines[6]] + lines[8:], "increase"),
        (lambda lines: lines[:5] + [lines[5]] + lines[5:], "increase"),
        (lambda lines: [" time v(vout) v(xdut.p2)"] + lines, "header"),
    ],
    ids=[
        "message",
        "blank",
        "extra_nan",
        "letter",
        "cut_between_numbers",
        "cut_inside_number",
        "swapped_lines",
        "repeated_line",
        "short_header",
    ],
)
def test_garbled_file_fails(tmp_path, synthetic, filtered, damage, message):
    lines = good_text(synthetic, filtered).splitlines()
    path = tmp_path / "vout.txt"
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(WaveformError, match=message):
        read_waveform(path)


def test_time_columns_must_agree(synthetic, filtered):
    _, (time, vout, p2) = filtered
    shifted = np.column_stack([time, vout, time + 1e-12, p2])
    text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in shifted)
    with pytest.raises(WaveformError, match="time columns"):
        parse_waveform(text)


@pytest.mark.parametrize("width", [2, 5])
def test_wrong_column_count_fails(width):
    text = "\n".join(" ".join([f"{row}e-9"] + ["1.0"] * (width - 1)) for row in range(5))
    with pytest.raises(WaveformError, match="columns"):
        parse_waveform(text)


def test_waveform_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)

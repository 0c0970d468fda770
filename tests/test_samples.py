"""Samples at the end of P2"""

import numpy as np
import pytest

from balfilt.samples import (
    WaveformError,
    falling_edges,
    parse_waveform,
    pick_samples,
    read_waveform,
    sample_instants,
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
    _, (time, vout, p2, mclk) = filtered
    path = synthetic.write_waveform(tmp_path / "vout.txt", time, vout, p2, mclk, layout, header)
    waveform = read_waveform(path)
    assert np.allclose(waveform.time, time, rtol=1e-8, atol=0)
    assert np.allclose(waveform.vout, vout, rtol=1e-8, atol=0)
    assert np.allclose(waveform.p2, p2, rtol=1e-8, atol=0)
    assert np.allclose(waveform.mclk, mclk, rtol=1e-8, atol=0)


def test_samples_are_the_held_outputs(synthetic, filtered):
    outputs, (time, vout, p2, mclk) = filtered
    instants, values = pick_samples(time, vout, p2, mclk, minimum=40)
    assert np.allclose(instants, synthetic.sample_instants(40), rtol=0, atol=1e-15)
    assert np.allclose(values, outputs, rtol=0, atol=1e-12)


def test_rising_edge_would_give_other_values(synthetic, filtered):
    outputs, (time, vout, p2, mclk) = filtered

    # the falling edges of the inverted clock are the rising edges of P2
    _, wrong = pick_samples(time, vout, synthetic.VDD - p2, mclk, minimum=40)
    assert abs(np.mean(wrong) - np.mean(outputs)) > 0.1
    assert np.std(wrong) < 0.75 * np.std(outputs)


def test_edge_at_half_of_its_own_swing():
    # P2 from 0.3 V to 2.7 V, falling from 10 ns to 12 ns
    time = np.array([0.0, 5e-9, 6e-9, 10e-9, 12e-9, 20e-9])
    p2 = np.array([0.3, 0.3, 2.7, 2.7, 0.3, 0.3])
    assert falling_edges(time, p2) == pytest.approx([11e-9], abs=1e-18)


def test_sample_at_the_last_clock_edge_before_the_fall():
    # MCLK from 0.2 V to 1.0 V rises through 0.6 V at 2, 6 and 14 ns; P2 falls at 16 ns
    time = np.array([0.0, 1e-9, 3e-9, 4e-9, 5e-9, 7e-9, 8e-9, 9.5e-9, 13e-9, 15e-9, 15.5e-9,
                     16.5e-9, 20e-9])
    mclk = np.array([0.2, 0.2, 1.0, 1.0, 0.2, 1.0, 1.0, 0.2, 0.2, 1.0, 1.0, 1.0, 1.0])
    p2 = np.array([0.0, 0.0, 0.0, 0.0, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3, 0.0, 0.0])
    vout = time * 1e8
    instants, values = pick_samples(time, vout, p2, mclk)
    assert instants == pytest.approx([14e-9], abs=1e-18)
    assert values == pytest.approx([1.4], abs=1e-12)


@pytest.mark.parametrize(
    "delay, inside",
    [(0.05e-9, True), (0.08e-9, True), (0.12e-9, False), (4.1e-9, False)],
)
def test_instant_inside_the_edge_fails(synthetic, delay, inside):
    # P2's edge lasts 0.2 ns about its middle, so it has started to fall at the
    # MCLK edge when it follows that edge by less than 0.1 ns.
    outputs = synthetic.VCM + 0.1 * np.sin(np.arange(20) * 0.7)
    time, vout, p2, mclk = synthetic.clock_waveform(outputs, delay=delay)
    if inside:
        with pytest.raises(WaveformError, match="inside the P2 edge"):
            pick_samples(time, vout, p2, mclk)
    else:
        instants, values = pick_samples(time, vout, p2, mclk, minimum=20)
        assert np.allclose(values, outputs, rtol=0, atol=1e-12)


def test_stopped_clock_fails(synthetic, filtered):
    _, (time, vout, p2, mclk) = filtered

    # MCLK stops low after ten periods, so later falls of P2 have no edge of their own
    stopped = np.where(time < 10 * synthetic.PERIOD, mclk, 0.0)
    with pytest.raises(WaveformError, match="more than one MCLK period"):
        sample_instants(time, p2, stopped)


def test_clock_without_swing_fails_for_mclk(filtered):
    _, (time, vout, p2, mclk) = filtered
    with pytest.raises(WaveformError, match="MCLK swings"):
        pick_samples(time, vout, p2, np.full(time.size, 1.2))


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
    _, (time, vout, p2, mclk) = filtered
    with pytest.raises(WaveformError, match="41 needed"):
        pick_samples(time, vout, p2, mclk, minimum=41)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", " time v(vout) time v(xdut.p2) time v(mclk)\n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "vout.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_waveform(path)


def good_text(synthetic, filtered):
    _, (time, vout, p2, mclk) = filtered
    return synthetic.format_waveform(time, vout, p2, mclk)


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
        (lambda lines: [" time v(vout) time v(xdut.p2)"] + lines, "header"),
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


@pytest.mark.parametrize("column", [2, 4])
def test_time_columns_must_agree(synthetic, filtered, column):
    _, (time, vout, p2, mclk) = filtered
    shifted = np.column_stack([time, vout, time, p2, time, mclk])
    shifted[:, column] += 1e-12
    text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in shifted)
    with pytest.raises(WaveformError, match="time columns"):
        parse_waveform(text)


@pytest.mark.parametrize("width", [2, 3, 5])
def test_wrong_column_count_fails(width):
    text = "\n".join(" ".join([f"{row}e-9"] + ["1.0"] * (width - 1)) for row in range(5))
    with pytest.raises(WaveformError, match="columns"):
        parse_waveform(text)


def test_waveform_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)

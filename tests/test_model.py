"""Error and noise model"""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad, simpson

from balfilt import ideal, model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_blocks_tt.json"


def balances_with_gain(frequency, gain, sections=model.TABLE):
    """The filter by hand: one charge balance a phase at each virtual ground, vx = -vo / gain.

    Unknowns of each section are v1 and v2 at the ends of P1 and P2, in that order. Every
    op-amp settles fully, VCM is ideal and the hold node does not droop. Returns VOUT over
    the input sample.
    """
    delay = np.exp(-2j * np.pi * frequency / ideal.SAMPLE_RATE)
    matrix = np.zeros((8, 8), dtype=complex)
    drive = np.zeros(8, dtype=complex)

    def unit(column):
        vector = np.zeros(8, dtype=complex)
        vector[column] = 1.0
        return vector

    def ground(column):
        return -unit(column) / gain

    for index, s in enumerate(sections):
        v1p1, v1p2, v2p1, v2p2 = (4 * index + k for k in range(4))

        # the section's input at the end of P1 and P2: the sample, or section 1's v2
        def source(phase):
            if index == 0:
                return np.zeros(8, dtype=complex), 1.0
            return unit(2 if phase == 1 else 3), 0.0

        rows = []

        # X1 in P2: D and E, with the plates of G and C joining empty
        x1_p1 = s.d * (ground(v1p1) - unit(v1p1)) + s.e * (ground(v1p1) - unit(v2p1))
        x1_p2 = s.d * (ground(v1p2) - unit(v1p2)) + s.e * (ground(v1p2) - unit(v2p2))
        rows.append((x1_p2 + s.g * ground(v1p2) + s.c * (ground(v1p2) - unit(v2p2)) - x1_p1,
                     [(-s.g, 2)]))

        # X1 in P1: the plates have left with their charge
        rows.append((x1_p1 - delay * x1_p2, []))

        # X2 in P1: B and I, and the plate of A with what it sampled from v1 in the last P2
        x2_p1 = s.b * (ground(v2p1) - unit(v2p1)) + s.i * ground(v2p1)
        x2_p2 = s.b * (ground(v2p2) - unit(v2p2)) + s.i * ground(v2p2)
        rows.append((x2_p1 + s.a * ground(v2p1) - delay * x2_p2 + delay * s.a * unit(v1p2),
                     [(-s.i, 1), (s.i * delay, 2)]))

        # X2 in P2: the plate of A has left
        rows.append((x2_p2 - x2_p1, [(-s.i, 2), (s.i, 1)]))

        for k, (vector, inputs) in enumerate(rows):
            matrix[4 * index + k] = vector
            for factor, phase in inputs:
                term, constant = source(phase)
                matrix[4 * index + k] += factor * term
                drive[4 * index + k] -= factor * constant

    return np.linalg.solve(matrix, drive)[7]


def gain_db_at(function, frequency):
    return 20 * math.log10(abs(function(frequency)) / abs(function(0.0)))


# ideal parameters

@pytest.mark.parametrize("frequency", [1e6, 2e6, 4e6, 5e6])
def test_ideal_parameters_give_h_of_z(frequency):
    print(f"model: ideal parameters at {frequency / 1e6:g} MHz")
    got = model.response_db(model.ideal_parameters(), [frequency])[0]
    want = ideal.magnitude_db(frequency) - ideal.dc_gain_db()
    assert abs(got - want) < 0.01


def test_hand_balances_give_h_of_z():
    # the hand balances themselves, at a gain too large to matter
    for frequency in (1e6, 4e6):
        got = gain_db_at(lambda f: balances_with_gain(f, 1e12), frequency)
        want = ideal.magnitude_db(frequency) - ideal.dc_gain_db()
        assert got == pytest.approx(want, abs=1e-6)


# finite gain

# The two differ by about 1e-5 of the gain, from the model's 1 fF node parasitics, which is
# 8% of the shift at a gain of 100.
@pytest.mark.parametrize("gain, tolerance", [(30.0, 0.05), (100.0, 0.1)])
def test_finite_gain_moves_one_megahertz_as_by_hand(gain, tolerance):
    frequency = model.TONES["1m"]
    by_hand = (gain_db_at(lambda f: balances_with_gain(f, gain), frequency)
               - gain_db_at(lambda f: balances_with_gain(f, 1e12), frequency))
    parameters = replace(model.ideal_parameters(), gain=gain)
    got = (model.response_db(parameters, [frequency])[0]
           - model.response_db(model.ideal_parameters(), [frequency])[0])
    print(f"model: gain {gain:g}, 1 MHz moves {got:+.5f} dB, by hand {by_hand:+.5f} dB")
    assert abs(by_hand) > 1e-4
    assert got == pytest.approx(by_hand, rel=tolerance)


# settling

def test_wake_loop_decays_at_the_hand_rate():
    # Feedback factor 0.5 and 2 pF: gm Cf / ((Cf + Cs)(Cf + CL) - Cf^2) = gm / 5 pF
    parameters = replace(model.ideal_parameters(), gm=5e-3, gain=1e12)
    residual = model.wake_bench_residual(parameters, 1e-9)
    assert residual == pytest.approx(math.exp(-1.0), rel=1e-6)


def test_wake_fit_returns_the_curve_it_was_made_from():
    parameters = replace(model.ideal_parameters(), gm=4e-3, gain=1e12)
    dead = 1.5e-9
    times = [4.0, 6.0, 8.0, 10.0, 12.0, 20.0, 28.0]
    errors = [500.0 * model.wake_bench_residual(parameters, t * 1e-9 - dead) for t in times]
    errors = [max(error, 0.01) for error in errors]
    gm, wake = model.fit_wake(replace(parameters, gm=1e-3),
                              {"time_ns": times, "error_mv": errors, "step_mv": 500.0})
    assert gm == pytest.approx(4e-3, rel=1e-3)
    assert wake == pytest.approx(dead, rel=1e-3)


def test_wake_fit_ignores_a_pass_through_zero():
    # The extracted op-amp at ff overshoots its settled level, so its error curve dips near
    # zero before the floor. That dip must not set the floor and let the tail into the fit.
    parameters = replace(model.ideal_parameters(), gm=4e-3, gain=1e12)
    dead = 1.5e-9
    times = [4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0, 24.0, 28.0]
    errors = [max(500.0 * model.wake_bench_residual(parameters, t * 1e-9 - dead), 0.1) for t in times]
    errors[3] = 0.004
    print(f"curve with a dip at 10 ns: {[round(error, 3) for error in errors]}")
    gm, wake = model.fit_wake(replace(parameters, gm=1e-3),
                              {"time_ns": times, "error_mv": errors, "step_mv": 500.0})
    assert gm == pytest.approx(4e-3, rel=1e-2)
    assert wake == pytest.approx(dead, rel=1e-2)


def test_slower_opamp_reads_vout_before_it_settles():
    # A slow op-amp leaves VOUT short of its settled value at the read instant, so the gain
    # at 1 MHz falls, and falls further with half the transconductance.
    base = model.response_db(model.ideal_parameters(), [model.TONES["1m"]])[0]
    slow = replace(model.ideal_parameters(), gm=0.4e-3, input_cap=0.3e-12, output_cap=0.8e-12)
    slower = replace(slow, gm=0.2e-3)
    first = model.response_db(slow, [model.TONES["1m"]])[0] - base
    second = model.response_db(slower, [model.TONES["1m"]])[0] - base
    print(f"model: 1 MHz moves {first:+.4f} dB at 0.4 mS and {second:+.4f} dB at 0.2 mS")
    assert abs(second) > 2 * abs(first) > 0


# capacitor mismatch

def mismatch_case():
    parameters = model.ideal_parameters()
    instances = {f"{kind}{section}": [(getattr(s, kind.lower()), 100.0)]
                 for section, s in zip(model.SECTIONS, parameters.sections) for kind in "ABCDEGI"}
    return parameters, instances


def test_one_seed_draws_the_same_capacitors():
    parameters, instances = mismatch_case()
    first = model.draw_mismatch(parameters, instances, 7)
    second = model.draw_mismatch(parameters, instances, 7)
    assert first.sections == second.sections


def test_two_seeds_draw_different_capacitors():
    parameters, instances = mismatch_case()
    first = model.draw_mismatch(parameters, instances, 7)
    second = model.draw_mismatch(parameters, instances, 8)
    assert first.sections != second.sections


def test_mismatch_spread_follows_the_area():
    # 1% over the square root of 100 um^2 is 0.1%, and 400 um^2 halves it
    parameters, instances = mismatch_case()
    for area, sigma in ((100.0, 1e-3), (400.0, 0.5e-3)):
        sized = {name: [(value, area) for value, _ in members] for name, members in instances.items()}
        ratios = [model.draw_mismatch(parameters, sized, seed).sections[0].a / 1e-12
                  for seed in range(1, 2001)]
        assert np.std(ratios) == pytest.approx(sigma, rel=0.1)


# noise

def test_hold_ktc_through_the_filter():
    # A voltage left on the hold node is an input sample, so kT/Ch passes as the signal does
    # (the droop into G1 included). Integrated here by Simpson's rule on a finer grid. The
    # charge is put on the hold node, which also sees I1 into the floating X12, so the
    # sampled voltage reads about 0.6% lower in variance.
    parameters = replace(model.ideal_parameters(), hold=3e-12)
    rows, _, _, _ = model.noise_budget(parameters)
    hold = dict(rows)["kT/C, hold"]
    grid = np.linspace(0.0, 2e6, 4001)
    signal, _ = model.transfers(parameters, grid)
    integral = simpson(np.abs(signal) ** 2, x=grid)
    expected = model.BOLTZMANN * 300.0 / 3e-12 * 2.0 / ideal.SAMPLE_RATE * integral
    assert (hold * 1e-6) ** 2 == pytest.approx(expected, rel=1e-2)


def test_ktc_of_the_hold_without_droop():
    # With G1's droop taken out by a huge hold node, kT/C follows the ideal H(z)
    parameters = replace(model.ideal_parameters(), hold=1.0, temperature=300.0)
    rows, _, _, _ = model.noise_budget(parameters)
    hold = dict(rows)["kT/C, hold"]
    integral, _ = quad(lambda f: abs(ideal.response(f)) ** 2, 0.0, 2e6, limit=200)
    expected = model.BOLTZMANN * 300.0 / 1.0 * 2.0 / ideal.SAMPLE_RATE * integral
    assert (hold * 1e-6) ** 2 == pytest.approx(expected, rel=2e-3)


def test_switched_capacitors_open_twice_and_opamps_once():
    parameters = replace(model.ideal_parameters(), opamp_noise=1e-8)
    sources = {name: (node, variance) for name, node, _, variance in model.noise_injections(parameters)}
    energy = model.BOLTZMANN * 300.0
    assert sources["kT/C, G1"] == ("x11", pytest.approx(2 * energy * 0.42292e-12, rel=1e-12))
    assert sources["kT/C, A2"] == ("a2r", pytest.approx(2 * energy * 1e-12, rel=1e-12))
    assert sources["op-amp 22"] == ("x22", pytest.approx(1e-8 * 1e-24, rel=1e-12))


# block figures

def test_real_block_figures_give_the_wake_curve():
    figures = json.loads(CASE.read_text())
    parameters, _ = model.parameters_from(figures, 27.0)
    curve = figures["wake_curve"]
    for time, error in zip(curve["time_ns"], curve["error_mv"]):
        if 1.0 < error < 100.0:
            fitted = curve["step_mv"] * model.wake_bench_residual(parameters, time * 1e-9 - parameters.wake)
            assert fitted == pytest.approx(error, rel=0.35)


def test_missing_block_file_fails(tmp_path, capsys):
    status = model.main(["--corner", "tt", "--blocks", str(tmp_path / "none.json")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{\"capacitors_f\": ", "[1, 2]", "{\"capacitors_f\": {}}"])
def test_garbled_block_file_fails(tmp_path, capsys, text):
    path = tmp_path / "blocks.json"
    path.write_text(text)
    status = model.main(["--corner", "tt", "--blocks", str(path)])
    assert status == 1
    assert "model: error:" in capsys.readouterr().err


# mismatch samples

def test_mc_without_a_seed_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    print("mc with no SIGNOFF_SEED and no --seed")
    status = model.main(["mc", "--corner", "tt", "--blocks", str(CASE)])
    captured = capsys.readouterr()
    assert status == 1
    assert "mc needs a seed" in captured.err
    assert "atten_4m_db" not in captured.out


def test_mc_draws_from_the_seed(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    attenuations = []
    for arguments in (["--seed", "3"], []):
        if not arguments:
            monkeypatch.setenv("SIGNOFF_SEED", "3")
        print(f"mc with {' '.join(arguments) or 'SIGNOFF_SEED=3'}")
        status = model.main(["mc", "--corner", "tt", "--blocks", str(CASE), *arguments])
        captured = capsys.readouterr()
        assert status == 0, captured.err
        lines = [line for line in captured.out.splitlines() if line.startswith("atten_4m_db = ")]
        assert len(lines) == 1
        attenuations.append(float(lines[0].split(" = ")[1]))
    parameters, instances = model.parameters_from(json.loads(CASE.read_text()), 27.0)
    nominal = model.figures(parameters)["atten_4m_db"]
    assert attenuations[0] == attenuations[1]
    assert attenuations[0] != pytest.approx(nominal, abs=1e-4)


def test_nominal_keeps_the_drawn_capacitors(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    print("nominal with SIGNOFF_SEED=3")
    status = model.main(["nominal", "--corner", "tt", "--blocks", str(CASE)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert "not used" in captured.err
    lines = [line for line in captured.out.splitlines() if line.startswith("atten_4m_db = ")]
    assert len(lines) == 1
    parameters, _ = model.parameters_from(json.loads(CASE.read_text()), 27.0)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(model.figures(parameters)["atten_4m_db"], abs=1e-3)


# block benches of each mode

def block_run(monkeypatch, tmp_path):
    """Block benches run as under signoff, from the stored tt figures; returns the benches asked."""
    from balfilt import blocks

    asked = []
    stored = json.loads(CASE.read_text())

    def measure(folder, header, netlist, benches=blocks.BENCHES):
        asked.append(tuple(benches))
        figures = dict(stored)
        if "noise" not in benches:
            del figures["opamp_noise_v2"]
        return figures

    monkeypatch.setattr(blocks, "measure", measure)
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    return asked


def test_every_mode_asks_for_known_benches():
    from balfilt import blocks

    assert set(model.MODE_BENCHES["report"]) == set(blocks.BENCHES)
    for mode, benches in model.MODE_BENCHES.items():
        print(f"{mode}: {', '.join(benches)}")
        assert set(benches) <= set(blocks.BENCHES)
        assert "opamp_wake" in benches and "branches" in benches


def test_mc_asks_for_no_noise_bench(monkeypatch, tmp_path, capsys):
    asked = block_run(monkeypatch, tmp_path)
    status = model.main(["mc", "--corner", "tt", "--seed", "3"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert len(asked) == 1 and "noise" not in asked[0]
    assert "atten_4m_db = " in captured.out
    assert "opamp_noise_uvrms" not in captured.out


def test_mc_without_the_noise_bench_gives_the_same_attenuation(monkeypatch, tmp_path, capsys):
    block_run(monkeypatch, tmp_path)
    printed = []
    for arguments in (["mc", "--corner", "tt", "--seed", "3"],
                      ["mc", "--corner", "tt", "--seed", "3", "--blocks", str(CASE)]):
        assert model.main(arguments) == 0
        printed.append([line for line in capsys.readouterr().out.splitlines()
                        if line.startswith("atten_4m_db = ")])
    assert printed[0] == printed[1] and len(printed[0]) == 1


def test_noise_asks_for_the_noise_bench(monkeypatch, tmp_path, capsys):
    asked = block_run(monkeypatch, tmp_path)
    status = model.main(["noise", "--corner", "tt"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert asked == [model.MODE_BENCHES["noise"]] and "noise" in asked[0]
    assert "out_uvrms = " in captured.out


def test_noise_without_its_bench_fails():
    figures = json.loads(CASE.read_text())
    del figures["opamp_noise_v2"]
    parameters, _ = model.parameters_from(figures, 27.0)
    with pytest.raises(model.ModelError, match="noise bench was not run"):
        model.noise_budget(parameters)

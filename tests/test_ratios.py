"""Branch ratio measurement"""

import pytest

from balfilt import ratios

SWING = 0.3

# IN, O1 and O2 about VCM at each level of the branch deck
LEVELS = [(0, 0, 0), (SWING, 0, 0), (-SWING, 0, 0), (0, SWING, 0), (0, -SWING, 0),
          (0, 0, SWING), (0, 0, -SWING)]


def log_of(capacitances, offset=40e-15):
    """The deck's output for sections whose charge per volt is given, A with its own sign."""
    lines = []
    previous = (0, 0, 0)
    for level, (vin, vo1, vo2) in enumerate(LEVELS):
        din, do1, do2 = (now - before for now, before in zip((vin, vo1, vo2), previous))
        previous = (vin, vo1, vo2)
        for section in (1, 2):
            c = capacitances[section]
            steady = {f"x{section}1": c["G"] * vin + c["C"] * vo2 + offset,
                      f"x{section}2": c["A"] * vo1 + offset}
            step = {f"x{section}1": c["D"] * do1 + c["E"] * do2,
                    f"x{section}2": c["I"] * din + c["B"] * do2}
            for period in (0, 1):
                for node in sorted(steady):
                    charge = steady[node] + (step[node] if period == 0 else 0.0)
                    lines.append(f"charge {node} level {level} period {period} = {charge * 1e15:.6f} fC")
    return "\n".join(lines) + "\n"


def drawn_capacitances(errors=None):
    """Capacitances that give the drawn ratios, each off by its error in percent."""
    errors = errors or {}
    drawn = ratios.targets()
    result = {}
    for section in (1, 2):
        d = 1e-12
        values = {"D": d}
        for name, target in drawn[section].items():
            values[name] = target * d * (1 + errors.get(f"{name}{section}", 0.0) / 100)
        result[section] = values
    return result


def figures_of(text):
    return dict(ratios.ratios(ratios.read_charges(text), SWING, ratios.targets()))


def test_drawn_ratios_read_back():
    figures = figures_of(log_of(drawn_capacitances()))
    assert figures["ratio_error1_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["ratio_error2_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["ratio_a1"] < 0


def test_targets_follow_the_generator():
    drawn = ratios.targets()
    # G and I of section 1 both carry 1/a of the hold droop, a between 0.8 and 0.9
    assert drawn[1]["G"] / drawn[1]["I"] == pytest.approx(0.42292 / 0.10573, rel=1e-6)
    assert 0.8 < 0.10573 / drawn[1]["I"] < 0.9
    assert drawn[2]["I"] == pytest.approx(0.13976, rel=1e-6)
    assert drawn[2]["C"] == pytest.approx(0.55902, rel=1e-6)
    assert drawn[1]["A"] == -1.0


def test_known_errors_in_both_orders():
    figures = figures_of(log_of(drawn_capacitances({"G1": 0.8, "C1": -0.3, "I2": 0.2, "E2": -0.5})))
    assert figures["error_g1_pct"] == pytest.approx(0.8, abs=1e-3)
    assert figures["error_c1_pct"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["ratio_error1_pct"] == pytest.approx(0.8, abs=1e-3)
    assert figures["ratio_error2_pct"] == pytest.approx(0.5, abs=1e-3)

    swapped = figures_of(log_of(drawn_capacitances({"G1": -0.3, "C1": 0.8, "I2": -0.5, "E2": 0.2})))
    assert swapped["ratio_error1_pct"] == pytest.approx(0.8, abs=1e-3)
    assert swapped["ratio_error2_pct"] == pytest.approx(0.5, abs=1e-3)


def test_a_missing_unit_shows():
    # I1 keeps only its trim cell, about a fifth of the branch
    figures = figures_of(log_of(drawn_capacitances({"I1": -81.0})))
    assert figures["error_i1_pct"] == pytest.approx(-81.0, abs=1e-2)
    assert figures["ratio_error1_pct"] > 50


def test_double_and_swapped_sign():
    double = figures_of(log_of(drawn_capacitances({"C2": 100.0})))
    assert double["ratio_error2_pct"] == pytest.approx(100.0, abs=1e-2)

    capacitances = drawn_capacitances()
    capacitances[1]["A"] = -capacitances[1]["A"]
    assert figures_of(log_of(capacitances))["ratio_error1_pct"] == pytest.approx(200.0, abs=1e-2)


def test_missing_charge_fails():
    lines = log_of(drawn_capacitances()).splitlines()
    with pytest.raises(ratios.RatioError, match="missing"):
        ratios.read_charges("\n".join(lines[:-1]))


def test_failed_measure_fails():
    text = log_of(drawn_capacitances()).replace("charge x22 level 6 period 1 = ", "charge x22 level 6 period 1 = -1e+15 fC\nx")
    with pytest.raises(ratios.RatioError):
        ratios.read_charges(text)


def test_garbled_and_repeated_lines_fail():
    text = log_of(drawn_capacitances())
    garbled = text.replace("charge x11 level 3 period 0 = ", "charge x11 level 3 period 0 = nan", 1)
    with pytest.raises(ratios.RatioError):
        ratios.read_charges(garbled)
    repeated = text + text.splitlines()[0] + "\n"
    with pytest.raises(ratios.RatioError, match="twice"):
        ratios.read_charges(repeated)


def test_command_fails_without_log(tmp_path, capsys):
    assert ratios.main([str(tmp_path / "none.log")]) == 1
    assert "error" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_of(drawn_capacitances({"A2": 0.6})))
    assert ratios.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "ratio_error2_pct = 0.6" in printed

"""Block benches of the error model"""

from pathlib import Path

import pytest

from balfilt import blocks

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """\
* two cells
.subckt biquad1 IN X1 O1 X2 O2 VCM P1 P1B P2 P2B VDD VSS
XC1 X1 O1 cap_cmim w=8.11u l=8.11u
XC2 X1 O1 cap_cmim w=8.11u l=4u
XW1 X1 VSS cparasitic c=20f
.ends biquad1
.subckt sh VIN HOLD SH SHB VDD VSS
XC1 HOLD VSS cap_cmim w=22.35u l=22.35u
.ends sh
"""


def test_numbers_with_scale_and_unit():
    assert blocks.si_value("8.11u") == pytest.approx(8.11e-6)
    assert blocks.si_value("20f") == pytest.approx(20e-15)
    assert blocks.si_value("1meg") == pytest.approx(1e6)
    assert blocks.si_value("2.5") == 2.5
    for text in ("u8", "8.11um"):
        with pytest.raises(blocks.BenchError):
            blocks.si_value(text)


def test_cmim_instances_of_a_cell():
    cells = blocks.subcircuits(NETLIST)
    caps, wires = blocks.cmim_instances(cells, "biquad1")
    assert caps == [("X1", "O1", pytest.approx(8.11), pytest.approx(8.11)),
                    ("X1", "O1", pytest.approx(8.11), pytest.approx(4.0))]
    assert wires == [("X1", pytest.approx(20e-15))]


EXTRACTED = """
.subckt sh VIN HOLD SH SHB VDD VSS
X3 HOLD VSS cap_cmim l=8.11u w=8.11u
X4 HOLD VSS cap_cmim l=8.11u w=8.11u
X9 VSS VSS cap_cmim l=8.11u w=8.11u
Cw0 HOLD VSS 12.5e-15
Cw1 HOLD SH 1.5f
Cw2 VIN VSS 4e-15
.ends
"""


def test_extracted_wires_count_on_both_nodes():
    caps, wires = blocks.cmim_instances(blocks.subcircuits(EXTRACTED), "sh")
    assert len(caps) == 3
    totals = blocks.wire_totals(wires)
    assert totals["HOLD"] == pytest.approx(14e-15)
    assert totals["SH"] == pytest.approx(1.5e-15)
    assert totals["VIN"] == pytest.approx(4e-15)


EXTRACTED_SECTION = """
.subckt biquad1 IN X1 O1 X2 O2 VCM P1 P1B P2 P2B VDD VSS
X1 X2 IN cap_cmim l=8.11u w=8.11u
Cw0 IN X2 2e-15
Cw1 O1 X1 11e-15
Cw2 X1 VCM 80e-15
Cw3 gl gr 5e-15
Cw4 X2 IN 0.5f
.ends
"""


def test_couplings_in_parallel_with_unswitched_branches():
    cells = blocks.subcircuits(EXTRACTED_SECTION)
    parallel, moved = blocks.parallel_couplings(cells, "biquad1")
    assert parallel == {"I": pytest.approx(2.5e-15), "D": pytest.approx(11e-15)}
    caps, wires = blocks.cmim_instances(cells, "biquad1")
    totals = blocks.wire_totals(wires + moved)
    assert totals["X2"] == pytest.approx(0.0, abs=1e-21)
    assert totals["X1"] == pytest.approx(80e-15)
    assert totals["gl"] == pytest.approx(5e-15)


def test_missing_cell_fails():
    with pytest.raises(blocks.BenchError, match="biquad2"):
        blocks.cmim_instances(blocks.subcircuits(NETLIST), "biquad2")


def test_figure_must_be_printed_once():
    log = "gm_ms = 4.57\ncin_ff = 298\ncin_ff = 300\n"
    assert blocks.figure(log, "gm_ms", "bench") == 4.57
    with pytest.raises(blocks.BenchError, match="2 lines"):
        blocks.figure(log, "cin_ff", "bench")
    with pytest.raises(blocks.BenchError, match="0 lines"):
        blocks.figure(log, "go_us", "bench")


def charge_log(slope_in, slope_o1, slope_o2, plate):
    """A branch bench log with given charge slopes (fF/V), levels as the deck steps them."""
    swing = blocks.SWING
    steps = {0: (0, 0, 0), 1: (swing, 0, 0), 2: (-swing, 0, 0), 3: (0, swing, 0),
             4: (0, -swing, 0), 5: (0, 0, swing), 6: (0, 0, -swing)}
    lines = []
    for level, (vin, vo1, vo2) in steps.items():
        for section in (1, 2):
            x1 = -slope_in * vin - slope_o2 * vo2 + 3.0
            x2 = slope_o1 * vo1 + 40.0
            vcm = -plate * (vin + vo2) + 1.0
            for node, value in ((f"x{section}1", x1), (f"x{section}2", x2), (f"cm{section}", vcm)):
                # the first period also holds the level's step, which the model does not read
                lines.append(f"charge {node} level {level} period 0 = {value + 100.0 * level} fC")
                lines.append(f"charge {node} level {level} period 1 = {value} fC")
    return "\n".join(lines) + "\n"


def test_branch_slopes_have_their_signs(tmp_path, monkeypatch):
    # G and C invert, A does not, and a plate gives its charge to VCM at reset
    log = charge_log(slope_in=495.0, slope_o1=1006.0, slope_o2=424.0, plate=39.0)
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: log)
    monkeypatch.setattr(blocks, "nominal_header", lambda header, folder: header)
    slopes = blocks.branch_charges(tmp_path, "header", "netlist")
    assert slopes["G1"] == pytest.approx(495e-15)
    assert slopes["C2"] == pytest.approx(424e-15)
    assert slopes["A1"] == pytest.approx(1006e-15)
    assert slopes["plate G2"] == pytest.approx(39e-15)
    assert slopes["plate C1"] == pytest.approx(39e-15)


def test_short_branch_log_fails(tmp_path, monkeypatch):
    log = "\n".join(charge_log(495.0, 1006.0, 424.0, 39.0).splitlines()[:-1])
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: log)
    monkeypatch.setattr(blocks, "nominal_header", lambda header, folder: header)
    with pytest.raises(blocks.BenchError, match="41 charges"):
        blocks.branch_charges(tmp_path, "header", "netlist")


def test_nominal_header_drops_only_the_cmim_draw(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch\n")
    text = blocks.nominal_header(header, tmp_path / "run").read_text()
    assert "mos_tt_mismatch" in text
    assert "cap_typ\n" in text and "cap_typ_mismatch" not in text


def test_deck_includes_are_inlined_and_cells_dropped():
    text = blocks.expand(".include $ROOT/benches/fixture.spi\n")
    assert ".subckt balfilt " in text.lower()
    assert "cells/biquad1.spice" not in text
    assert "$ROOT" not in text and "$PDK_ROOT" not in text


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    body = "* broken\nR1 a 0 1k\n.control\nrun\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(blocks.BenchError, match="ngspice failed"):
        blocks.run_deck("broken", body, tmp_path, [])


def test_measure_runs_only_the_benches_asked(tmp_path, monkeypatch):
    ran = []

    def bench(name, result):
        def run(folder, header, netlist):
            ran.append(name)
            return result
        return run

    wires = {"top": {}, "routes": {}, "nodes": {}, "vcm": {}, "load": 2e-12}
    monkeypatch.setattr(blocks, "capacitors", bench("capacitors", ({}, {}, 1e-12, wires)))
    monkeypatch.setattr(blocks, "opamp", bench("opamp", {"gm_ms": 4.57}))
    monkeypatch.setattr(blocks, "phase_edges", bench("phasegen", {}))
    monkeypatch.setattr(blocks, "branch_charges", bench("branches", {}))
    monkeypatch.setattr(blocks, "opamp_noise", bench("noise", 4.8e-8))
    monkeypatch.setattr(blocks, "wake_curve", bench("opamp_wake", ([(4.0, 30.0), (8.0, 3.0)], 500.0)))
    chosen = [name for name in blocks.BENCHES if name != "noise"]
    print(f"asking for {', '.join(chosen)}")
    figures = blocks.measure(tmp_path, "header", "netlist", chosen)
    assert sorted(ran) == sorted(chosen)
    assert "opamp_noise_v2" not in figures and "wake_curve" in figures
    assert (tmp_path / "blocks.json").exists()


def test_measure_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(blocks.BenchError, match="no block bench nosuch"):
        blocks.measure(tmp_path, "header", "netlist", ["capacitors", "nosuch"])


def test_core_wires_are_the_core_less_its_blocks():
    schematic = ".subckt balfilt_core IN OUT VSS\nXA IN mid VSS inv\nXB mid VSS load\nXW mid VSS cparasitic c=9f\n.ends\n"
    wires = blocks.between_blocks((CASES / "core_wires.spice").read_text(), schematic)
    print(f"wires between the blocks: {wires}")

    # mid has 7 + 2 fF in the core, less 4 fF of XA's output and 1 fF of XB's input
    assert wires["mid"] == pytest.approx(4e-15)
    assert wires["in"] == pytest.approx(3e-15)
    assert wires["out"] == pytest.approx(2e-15)


def test_core_wires_need_every_block_extracted():
    schematic = ".subckt balfilt_core IN OUT VSS\nXA IN mid VSS inv\nXC mid VSS other\n.ends\n"
    with pytest.raises(blocks.BenchError, match="no extraction of other"):
        blocks.between_blocks((CASES / "core_wires.spice").read_text(), schematic)

"""Finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingers.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "fingers_schematic.spice"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
HIERARCHY = ROOT / "tests" / "cases" / "fingers_hierarchy.spice"
HIERARCHY_SCHEMATIC = ROOT / "tests" / "cases" / "fingers_hierarchy_schematic.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def names():
    return merge_fingers.schematic_names(SCHEMATIC.read_text().splitlines())


def merged_case(text=None):
    return merge_fingers.merge((text or CASE.read_text()).splitlines(keepends=True), names())


def device(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    fields = line.split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_device_with_summed_areas():
    terminals, parameters = device(merged_case(), "XPAIR")
    assert terminals == ["B", "G", "A", "VSS", "sg13_hv_nmos"]

    # drain and source as in the schematic, and the reversed finger's drain area on B
    assert parameters["w"] == "20u" and parameters["ng"] == "2" and parameters["l"] == "500n"
    assert parameters["ad"] == "7p" and parameters["as"] == "7p"
    assert parameters["pd"] == "50u" and parameters["ps"] == "50u"


def test_unequal_areas_keep_their_nets():
    text = CASE.read_text().replace("ad=4p pd=30u as=5p", "ad=40p pd=30u as=5p")
    _, parameters = device(merged_case(text), "XPAIR")
    assert parameters["ad"] == "43p" and parameters["as"] == "7p"


def test_other_length_dummy_and_passives():
    lines = merged_case()
    terminals, parameters = device(lines, "XLONG")
    assert parameters["w"] == "10u" and parameters["ng"] == "1" and parameters["l"] == "1000n"
    assert sum(" ng=" in line for line in lines) == 2
    assert not any("VSS VSS VSS VSS" in line for line in lines)
    assert any(line.startswith("X4 A B cap_cmim") for line in lines)
    assert any(line.startswith("Cw0 A VSS") for line in lines)
    assert lines[2].startswith("XPAIR ")


def test_device_missing_from_schematic_fails():
    text = CASE.read_text().replace("X2 A G B VSS", "X2 A B G VSS")
    with pytest.raises(merge_fingers.MergeError, match="no schematic device"):
        merged_case(text)


@pytest.mark.parametrize("case, schematic, count", [("fingers", "fingers_schematic", 2),
                                                     ("fingers_hierarchy", "fingers_hierarchy_schematic", 8)])
def test_command_writes_the_netlist(tmp_path, case, schematic, count):
    target = tmp_path / "merged.spice"
    cases = ROOT / "tests" / "cases"
    result = subprocess.run([sys.executable, str(SCRIPT), str(cases / f"{case}.spice"),
                             str(cases / f"{schematic}.spice"), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"{count} devices" in result.stdout
    assert target.read_text().startswith("* written by scripts/merge_fingers.py")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("w=10u l=0.5u", "l=0.5u", 1),
    lambda text: text.replace("ad=2p", "ad=two", 1),
    lambda text: text.replace(".subckt pair A B G VSS\n", ""),
])
def test_garbled_netlist_fails(tmp_path, garble):
    source = tmp_path / "garbled.spice"
    source.write_text(garble(CASE.read_text()))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(SCHEMATIC),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers: error" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(SCHEMATIC),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


# Hierarchical schematics

def flat_devices(text=None):
    lines = (text or HIERARCHY_SCHEMATIC.read_text()).splitlines()
    return {name: (nodes, model, parameters) for name, nodes, model, parameters in merge_fingers.flatten(lines)}


def test_flatten_names_nets_and_devices_as_the_extraction_does():
    devices = flat_devices()
    assert sorted(devices) == [f"x{outer}_x{inner}_xm{kind}" for outer in "12" for inner in "ab" for kind in "np"]

    # inner nets in lower case, x1/mid as x1_mid, ports of the top cell as written
    assert devices["x1_xa_xmn"][0] == ["x1_mid", "IN", "VSS", "VSS"]
    assert devices["x1_xb_xmp"][0] == ["between", "x1_mid", "VDD", "VDD"]
    assert devices["x2_xb_xmn"][0] == ["OUT", "x2_mid", "VSS", "VSS"]


def test_flatten_evaluates_parameters_through_every_level():
    devices = flat_devices()
    width = {name: parameters["w"] for name, (_, _, parameters) in devices.items()}

    # defaults, a default that reads another, an instance's expression and a global parameter
    assert width["x1_xa_xmn"] == pytest.approx(1e-6) and width["x1_xa_xmp"] == pytest.approx(2e-6)
    assert width["x1_xb_xmn"] == pytest.approx(3e-6) and width["x1_xb_xmp"] == pytest.approx(7.5e-6)
    assert width["x2_xb_xmn"] == pytest.approx(4e-6) and width["x2_xb_xmp"] == pytest.approx(10e-6)
    assert devices["x1_xb_xmp"][2]["ps"] == pytest.approx(15.68e-6)
    assert devices["x1_xa_xmn"][2]["l"] == pytest.approx(0.6e-6)


@pytest.mark.parametrize("text, expected", [
    ("10u", 10e-6), ("0.34e-6", 0.34e-6), ("{wn*0.34e-6}", 0.34e-12), ("{2*wn+0.68u}", 2.68e-6),
    ("'wn/2'", 0.5e-6), ("1meg", 1e6), ("{sqrt(4)*1.5u}", 3e-6), ("{-wn}", -1e-6), ("3.4fF", 3.4e-15),
])
def test_parameter_values(text, expected):
    assert merge_fingers.evaluate(text, {"wn": 1e-6}) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", ["{wx*2}", "{wn*}", "{__import__('os')}", "{wn.real}"])
def test_unreadable_parameter_value_fails(value):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.evaluate(value, {"wn": 1e-6})


def test_hierarchical_fingers_merge_onto_flattened_names():
    lines = HIERARCHY.read_text().splitlines(keepends=True)
    names = merge_fingers.schematic_names(HIERARCHY_SCHEMATIC.read_text().splitlines(),
                                          merge_fingers.subcircuit_name(lines))
    merged = merge_fingers.merge(lines, names)
    assert sum(" ng=" in line for line in merged) == 8
    terminals, parameters = device(merged, "x2_xb_xmn")
    assert terminals == ["OUT", "x2_mid", "VSS", "VSS", "sg13_hv_nmos"]
    assert parameters["w"] == "4u" and parameters["ng"] == "2"
    assert parameters["ad"] == "0.76p" and parameters["as"] == "1.36p"
    terminals, _ = device(merged, "x1_xb_xmp")
    assert terminals == ["between", "x1_mid", "VDD", "VDD", "sg13_hv_pmos"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XB MID OUT VDD VSS inv wn", "XB MID OUT VDD VSS inv wl"), "does not take"),
    (lambda text: text.replace("XA IN MID VDD VSS inv", "XA IN MID VDD inv"), "ports"),
    (lambda text: text.replace(".ends chain", "XC IN Between VDD VSS inv\nXD IN Between VDD VSS inv wn=2u\n.ends chain"),
     "different sizes"),
    (lambda text: text.replace("wn2={3*unit}", "wn2={3*size}"), "unknown parameter"),
])
def test_bad_hierarchy_fails(change, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.schematic_names(change(HIERARCHY_SCHEMATIC.read_text()).splitlines())


def split_schematic(count):
    pair = "XPAIR B G A VSS sg13_hv_nmos w=20u l=0.5u ng=2\n"
    copies = "".join(f"XPAIR{index} B G A VSS sg13_hv_nmos w={20 / count:g}u l=0.5u ng=1\n"
                     for index in range(1, count + 1))
    return merge_fingers.schematic_names(SCHEMATIC.read_text().replace(pair, copies).splitlines())


def test_repeated_instances_share_the_fingers():
    lines = merge_fingers.merge(CASE.read_text().splitlines(keepends=True), split_schematic(2))
    assert sum(" ng=" in line for line in lines) == 3
    for name in ("XPAIR1", "XPAIR2"):
        terminals, parameters = device(lines, name)
        assert terminals == ["B", "G", "A", "VSS", "sg13_hv_nmos"]
        assert parameters["w"] == "10u" and parameters["ng"] == "1"
        assert parameters["ad"] == "3.5p" and parameters["ps"] == "25u"


def test_fingers_that_do_not_split_fail():
    with pytest.raises(merge_fingers.MergeError, match="do not split"):
        merge_fingers.merge(CASE.read_text().splitlines(keepends=True), split_schematic(3))

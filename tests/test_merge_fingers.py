"""Finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingers.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "fingers_schematic.spice"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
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


def test_command_writes_the_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(SCHEMATIC), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 devices" in result.stdout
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

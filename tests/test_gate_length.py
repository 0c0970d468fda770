"""Rated gate length of every rail-driven HV device in cells/."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"

RATED_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
RAIL_NETS = {"P1", "P1B", "P2", "P2B", "SH", "SHB", "EN", "ENB", "VDD", "VSS"}
LOGIC_PREFIX = "phasegen"


def parse_length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    value = float(match.group(1))
    unit = match.group(2)
    if unit == "u":
        return value
    if unit == "n":
        return value * 1e-3
    return value * 1e6


def short_devices(path):
    """List (cell, device, gate, length) of rail-driven HV devices under their rated length."""
    found = []
    cell = None
    lines = path.read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        model = next((w for w in words if w in RATED_UM), None)
        if model is None:
            continue
        if cell is None:
            raise ValueError(f"{path.name}: device outside a subcircuit: {line}")
        gate = words[2].upper()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if "l" not in params:
            raise ValueError(f"{path.name}: {words[0]} has no l=")
        length = parse_length_um(params["l"])
        rail_driven = cell.startswith(LOGIC_PREFIX) or gate in RAIL_NETS
        if rail_driven and length < RATED_UM[model] - 1e-9:
            found.append((cell, words[0], gate, length))
    return found


def cell_files():
    files = sorted(CELLS.glob("*.spice"))
    assert files, "no cells found"
    return files


@pytest.mark.parametrize("path", cell_files(), ids=lambda p: p.name)
def test_rail_driven_devices_use_rated_length(path):
    print(f"checking {path.name}")
    assert short_devices(path) == []


def test_short_switch_is_caught():
    found = short_devices(CASES / "short_switch.spice")
    assert [(cell, device) for cell, device, _, _ in found] == [("tg", "XM1")]


def test_short_logic_device_is_caught():
    found = short_devices(CASES / "short_logic.spice")
    assert [(cell, device) for cell, device, _, _ in found] == [("phasegen_inv", "XM2")]


def test_unreadable_length_fails():
    with pytest.raises(ValueError):
        short_devices(CASES / "garbled_length.spice")

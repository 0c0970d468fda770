"""Committed biquad netlists equal what their generator writes."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_biquad", ROOT / "scripts" / "gen_biquad.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("index", [1, 2])
def test_biquad_netlist_is_current(index):
    generator = load_generator()
    text, _ = generator.section(index)
    print(f"comparing cells/biquad{index}.spice with scripts/gen_biquad.py")
    assert (ROOT / "cells" / f"biquad{index}.spice").read_text() == text


def test_section1_droop_counts_parasitics():
    generator = load_generator()
    _, droop = generator.section(1)
    assert 0.8 < droop < 0.9
    _, droop = generator.section(2)
    assert droop == 1.0
